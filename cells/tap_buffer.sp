* buffer from a line tap to the phase detector wire
.subckt tap_buffer vdd vss tap buf

* input stage near minimum, because every tap carries one
xp1 b1 tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 b1 tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output stage, which in slice 32 drives the 35 fF wire of fb
xp2 buf b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18 ps=6.18
xn2 buf b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tap_buffer

* Drives ref from the buffer of slice 0, so ref rises on tap 0's fall as fb rises on tap 32's:
* both wires are then driven by a pmos, and the detector's offset no longer moves with the
* skew of nmos against pmos.
.subckt ref_driver vdd vss in ref
xp ref in vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18 ps=6.18
xn ref in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ref_driver
