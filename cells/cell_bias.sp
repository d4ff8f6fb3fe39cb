* bias from the 20 uA reference
.subckt cell_bias vdd vss vbias vcas icp

* reference diode at half the unit source, over a replica of its select switch;
* the 20 uA reference enters at vbias
xrs r1 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd vbias vbias r1 vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode gate from 20 uA into a long diode
xcs c1 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm c2 vbias c1 vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcp1 c2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp2 vcas c2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcd vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* charge-pump current, sunk from its pmos diode
xis i1 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xim icp vbias i1 vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends cell_bias
