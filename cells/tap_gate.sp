* tap gate, the same in even and odd slices; the slice picks which output drives on
.subckt tap_gate vdd vss tap same inverse

* The tap reaches the shaper through two inverters and nothing else, whatever the mask, so
* the tap's load and the gate's edges never depend on the selection. A ratioed nand here
* made even pulses 56 ps long on ss_cold. The first inverter is the tap's only load, the same
* as the tap buffer's input stage. The second is 3.5 times its size, so that tapb stays fast
* and its threshold, which moves about 100 mV over the corners, costs little: at twice the
* first, ss_cold read 19 ps and ss_hot 18 ps of gate share, at 3.5 times 11 and 14.
xpi tapb tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni tapb tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd tapd tapb vdd vdd sky130_fd_pr__pfet_01v8 w=2.94 l=0.15 ad=0.85 as=0.85 pd=6.46 ps=6.46
xnd tapd tapb vss vss sky130_fd_pr__nfet_01v8 w=1.47 l=0.15 ad=0.43 as=0.43 pd=3.52 ps=3.52

xshape vdd vss tapd same inverse tap_shaper
.ends tap_gate
