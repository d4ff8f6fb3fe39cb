* bias of the starving rails from the loop voltage
.subckt vcdl_bias vdd vss vc vbias vbn vbp

* degenerated converter; R sets the loop gain at lock (K under 0.5 on ff_cold)
xm1 vbp vc s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1 s1 vss vss sky130_fd_pr__res_high_po w=0.69 l=11 mult=1

* floor current, 10 uA mirrored from the reference, so the longest span tracks the line and not the supply
xfs f1 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfl vbp vbias f1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=1.5 ad=0.73 as=0.73 pd=5.58 ps=5.58

* diodes at a quarter of the starving devices
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpm vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58
xnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.25 ad=0.22 as=0.22 pd=2.08 ps=2.08
.ends vcdl_bias
