* charge pump with its loop capacitor
.subckt charge_pump vdd vss up dn icp rst vc

* pmos mirror from the 20 uA sink at icp; long and wide so up and down stay within 10%
* from 0.35 V to vdd - 0.35 V
xpd icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpu su icp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpm nd icp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpr dump icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nmos mirror for the down current
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnu sd nd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Both currents run all the time and are steered between vc and a dump node, so the
* source drains never swing to the rails. The dump is a replica of the vc-to-current
* converter at 8 uA, about its current at lock at tt, so it sits near vc. In a bench of the
* detector and pump alone, each 10 mV between them moved 0.03 to 0.05 fC a cycle (ss_cold,
* tt), under 3 ps of span.
xrd dump dump rd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrr rd vss vss sky130_fd_pr__res_high_po w=0.69 l=11 mult=1

* switch drive. The vc switch of each side is one stage from its input (an inverter, or a
* pass gate of equal delay) and the dump switch one stage later, so the vc switch closes
* before the dump switch opens. A gap the other way lets the source drain float to a rail,
* and its charge lands on vc at the next turn-on (about 2 fC a cycle more on ss_cold).
xiup_p upb up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiup_n upb up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdup_p upd upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdup_n upd upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtdn_n dn vdd dnd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtdn_p dn vss dnd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidn_p dnb dnd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidn_n dnb dnd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering pairs
xsu vc upb su vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsud dump upd su vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd vc dnd sd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdd dump dnb sd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset pulls vc to vdd, the shortest delay
xir_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xir_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrp vc rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop capacitor, 22 x 22 um for 1 pF
xc vc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends charge_pump
