* buffer from a line tap to the phase detector wire
.subckt tap_buffer vdd vss tap buf

* input stage near minimum, because every tap carries one
xp1 b1 tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 b1 tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output stage, which in slice 32 drives the 35 fF wire of fb
xp2 buf b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18 ps=6.18
xn2 buf b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tap_buffer

* Tap load of a slice that drives no detector wire: the buffer's input stage, with a MIM on b1
* in place of the output stage, so that the tap's load and the Miller charge that b1 puts back
* on it stay those of a buffer. A larger b1 load makes the tap faster, because b1 has moved less
* when the tap crosses. Behind five schematic slices at tt, at ss, 1.62 V and -40 C and at ff,
* 1.98 V and 125 C, a 1 by 1.6 um MIM matched the output stage within 0.04 ps a stage, and
* 1 by 1 um was 0.2 ps slow. The drawn 1.3 um square has the same perimeter and 6% more area.
.subckt tap_load vdd vss tap
xp1 b1 tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 b1 tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc b1 vdd sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
.ends tap_load

* Drives ref from the buffer of slice 0, so ref rises on tap 0's fall as fb rises on tap 32's:
* both wires are then driven by a pmos, and the detector's offset no longer moves with the
* skew of nmos against pmos.
.subckt ref_driver vdd vss in ref
xp ref in vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18 ps=6.18
xn ref in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ref_driver
