* current-starved delay stage
.subckt vcdl_stage vdd vss in out vbn vbp

* starving pair; a wider or longer nmos here left the fall spread near 4.2%
xps vdd vbp ps vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xns vss vbn ns vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58

* inverter. Its nmos limits the falling output while the slow input edge climbs, so its
* threshold spread sets the fall delay spread: at 1/0.15 the fall spread was 4.2%, at 1/0.3 2.0%.
xpi out in ps vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni out in ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vcdl_stage
