* bias from the 20 uA reference: the loop's currents, and the feed of the cells' diodes
.subckt cell_bias vdd vss iref vcas icp vbias

* reference diode over a replica of a cell's select switch; the 20 uA reference enters at
* iref, which sets only the pump, the floor current and the branches below
xrs r1 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd iref iref r1 vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* charge-pump current, sunk from its pmos diode
xis i1 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xim icp iref i1 vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Feed of the cells' own diodes in the array, 80 uA, so that their 5 pF of source gates
* settles within about 50 ns; the reference alone took 370 ns on ss_cold. Their switching
* reaches iref only through two mirrors.
xfs f1 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfm fcn iref f1 vss sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Cascode on the feed's nmos, so its drain no longer follows the supply; without it the cells
* lost 3.8% of their current at 1.62 V on ss_cold. Its gate has a diode of its own, because
* on the cells' vcas it carried their switching to the pump's bias (1.8% kick on ff_cold).
xfc fp vfc fcn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfp vfc c2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfg vfc vfc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The pmos pair is wide: at 8/1 its diode left node fp at 0.16 V on ss_cold, the mirror below
* it in triode, and each cell lost 10% of its current at 1.62 V.
xfd fp fp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xfo vbias fp vdd vdd sky130_fd_pr__pfet_01v8 w=67.2 l=1 ad=19.49 as=19.49 pd=135.58 ps=135.58

* cascode gate from 20 uA into a long diode; the pmos pair is wide so that the mirror
* below it keeps its headroom at 1.62 V
xcs c1 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm c2 iref c1 vss sky130_fd_pr__nfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcp1 c2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcp2 vcas c2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcd vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cell_bias
