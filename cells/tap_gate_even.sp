* tap gate for an even tap
.subckt tap_gate_even vdd vss tap en tri on onb sel

* static select, sel = en | tri
xpa vdd en pa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb selb tri pa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna selb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb selb tri vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xps sel selb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xns sel selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nand of tap and sel gives onb, tap input matched to the odd gate's nor
xpt onb tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xpg onb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xnt onb tap nm vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.09 pd=1.78 ps=0.9
xng nm sel vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.17 pd=0.9 ps=1.78

* switch driver, same inverter as the odd gate's
xpo on onb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
xno on onb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
.ends tap_gate_even
