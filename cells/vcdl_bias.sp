* bias of the starving rails from the loop voltage
.subckt vcdl_bias vdd vss vc iref vbn vbp rst dump

* degenerated converter, about 3.3 kohm; R sets the loop gain at lock (K under 0.5 on ff_cold).
* The extracted line needs about 1.4 times the current of the schematic's, so R and the floor
* were scaled by that.
xm1 vbp vc s1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr1 s1 vss vss sky130_fd_pr__res_high_po w=0.69 l=7.8 mult=1

* floor current, 14 uA mirrored from the reference, so the longest span tracks the line and not the supply
xfs f1 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfl vbp iref f1 vss sky130_fd_pr__nfet_01v8 w=3.5 l=1.5 ad=1.01 as=1.01 pd=7.58 ps=7.58

* The pump's dump node is a copy of the converter and its floor device, fed with a mirrored
* copy of their current from vbp, so it sits at vc wherever the converter conducts. A fixed
* 8 uA replica sat 86 mV below vc at lock on ss_cold.
xdm dump dump s2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdr s2 vss vss sky130_fd_pr__res_high_po w=0.69 l=7.8 mult=1
xds f2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdf dump iref f2 vss sky130_fd_pr__nfet_01v8 w=3.5 l=1.5 ad=1.01 as=1.01 pd=7.58 ps=7.58
xdp dump vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58

* diodes at a quarter of the starving devices
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpm vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.25 ad=0.22 as=0.22 pd=2.08 ps=2.08

* In reset both rails are held at full starving current.
xri_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xri_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrp vbp rst vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn vbn rstb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends vcdl_bias
