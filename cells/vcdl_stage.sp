* current-starved delay stage
.subckt vcdl_stage vdd vss in out vbn vbp

* starving pair. The pmos is wide because at full starving current it is the slowest part of
* the stack on ss_cold: the extracted line reached 95% of T/2 there at 6 um and 81% at 12 um.
* A wider or longer nmos left the fall spread near 4.2%.
xps vdd vbp ps vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xns vss vbn ns vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58

* inverter. Its nmos sets the fall spread (4.2% at 1/0.15, 2.0% at 1/0.3), because it limits the
* falling output while the slow input edge climbs. At 1/0.3 the extracted line reached only 98%
* of T/2 at full starving current on ss_cold, so it stays at 1/0.15.
xpi out in ps vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni out in ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vcdl_stage
