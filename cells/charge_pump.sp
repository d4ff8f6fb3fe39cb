* charge pump with its loop capacitor
.subckt charge_pump vdd vss up dn icp rst vc dump

* pmos mirror from the 20 uA sink at icp; long and wide so up and down stay within 10%
* from 0.35 V to vdd - 0.35 V
xpd icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpu su icp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpm nd icp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* nmos mirror for the down current
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnu sd nd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Both currents run all the time and are steered between vc and the dump node, which
* vcdl_bias holds at vc, so the source drains never swing to the rails.

* switch drive. Each vc switch is driven by an inverter and its dump switch one inverter
* later, so the vc switch closes before the dump switch opens. The down side takes one
* inverter more than the up side, which costs nothing because only the width of each pulse
* counts. A pass gate there narrowed the down pulse by 49 ps on ss_cold.
xiup_p upb up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiup_n upb up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdup_p upd upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdup_n upd upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidn0_p dnx dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidn0_n dnx dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidn1_p dnd dnx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidn1_n dnd dnx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidn_p dnb dnd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidn_n dnb dnd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering pairs
xsu vc upb su vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsud dump upd su vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd vc dnd sd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdd dump dnb sd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset pulls vc to vdd, the shortest delay. The pull-up is 0.5 um long, because a 0.15 um
* device leaked 0.1 uA into vc on ff_hot, 1 fC a cycle or 60 ps of span. This one leaks
* under 0.1 nA and still pulls vc up to vdd within the two reset cycles on ss_cold.
xir_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xir_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrp vc rstb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loop capacitor, 22 x 22 um for 1 pF
xc vc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends charge_pump
