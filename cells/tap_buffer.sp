* buffer from a line tap to the phase detector wire
.subckt tap_buffer vdd vss tap buf

* input stage near minimum, because every tap carries one
xp1 b1 tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 b1 tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drives 35 fF of wire. ref passes tap 0's fall and fb tap 32's rise, so the pmos is sized to
* balance them: at 2.4 um fb came 32 ps late on ss_cold, at 3.2 um 37 ps early on ff_cold
xp2 buf b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18 ps=6.18
xn2 buf b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tap_buffer
