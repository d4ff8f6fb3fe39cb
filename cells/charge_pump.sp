* charge pump with its loop capacitor
.subckt charge_pump vdd vss up dn icp rst vc

* pmos mirror from the 20 uA sink at icp
xpd icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpu su icp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpm nd icp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos mirror for the down current
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
xnu sd nd vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78

* switch drive; the pass gate on dn matches the inverter on up
xiup_p upb up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiup_n upb up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xtgn dn vdd dnd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xtgp dn vss dnd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switches
xsu vc upb su vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd vc dnd sd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* reset pulls vc to vdd, the shortest delay
xir_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xir_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrp vc rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop capacitor, 22 x 22 um for 1 pF
xc vc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends charge_pump
