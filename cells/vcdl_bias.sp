* bias of the starving rails from the loop voltage
.subckt vcdl_bias vdd vss vc vbias vbn vbp

* degenerated converter, about 80 uA at vc = vdd
xm1 vbp vc s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1 s1 vss vss sky130_fd_pr__res_high_po w=0.69 l=9 mult=1

* floor current mirrored from the reference, so the longest span tracks the line and not the supply
xfs f1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xfl vbp vbias f1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=1.5 ad=0.36 as=0.36 pd=3.08 ps=3.08

* diodes at a quarter of the starving devices
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpm vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58
xnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.25 ad=0.22 as=0.22 pd=2.08 ps=2.08
.ends vcdl_bias
