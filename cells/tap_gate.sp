* tap gate, the same in even and odd slices; the slice picks which output drives on
.subckt tap_gate vdd vss tap en tri same inverse sel

* static select, sel = en | tri
xpa vdd en pa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb selb tri pa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna selb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb selb tri vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps sel selb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns sel selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The tap drives only the first of two inverters, so the line sees the same load whether the
* gate is selected or not. With the nand on the first inverter the selected gate's Miller
* charge still reached the tap through that inverter's overlap, and every tap selected made
* the line 0.05% faster than the sine mask (2.4 ps at tap 32).
xpi tapb tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni tapb tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd tapd tapb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd tapd tapb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Nand with sel, so g is the inverse of the tap while selected and stays high otherwise. Its
* series nmos are sized against the pmos so that the steering pair crosses as late after a
* falling tap as after a rising one: at 0.6 um the even pulse read 15 ps long at tt, at
* 0.5 um within 2 ps.
xpt g tapd vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpg g sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xnt g tapd nm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.08 pd=1.58 ps=0.82
xng nm sel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.08 as=0.15 pd=0.82 ps=1.58

xshape vdd vss g same inverse tap_shaper
.ends tap_gate
