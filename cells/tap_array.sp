* the tapped line: 33 slices between two dummy stages
.include vcdl_stage.sp
.include tap_shaper.sp
.include tap_gate.sp
.include current_cell.sp
.include tap_buffer.sp
.include tap_slice.sp

.subckt tap_array vdd vss clk0 vbn vbp vbias vcas en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 tri out outn ref fb

* front dummy gives stage 0 the input edge of every other stage
xdummy0 vdd vss clk0 d0 vbn vbp vcdl_stage

* reference diodes of the unit sources, one at each end, so the bias rail is fed from both
xrefl vdd vss vbias cell_reference

* slices 0 to 31; the buffer of slice 0 drives ref through its own inverter
xs0 vdd vss d0 tap0 vbn vbp vbias vcas en0 tri out outn b0 tap_slice_even
xrefdrv vdd vss b0 ref ref_driver
xs1 vdd vss tap0 tap1 vbn vbp vbias vcas en1 tri out outn b1 tap_slice_odd
xs2 vdd vss tap1 tap2 vbn vbp vbias vcas en2 tri out outn b2 tap_slice_even
xs3 vdd vss tap2 tap3 vbn vbp vbias vcas en3 tri out outn b3 tap_slice_odd
xs4 vdd vss tap3 tap4 vbn vbp vbias vcas en4 tri out outn b4 tap_slice_even
xs5 vdd vss tap4 tap5 vbn vbp vbias vcas en5 tri out outn b5 tap_slice_odd
xs6 vdd vss tap5 tap6 vbn vbp vbias vcas en6 tri out outn b6 tap_slice_even
xs7 vdd vss tap6 tap7 vbn vbp vbias vcas en7 tri out outn b7 tap_slice_odd
xs8 vdd vss tap7 tap8 vbn vbp vbias vcas en8 tri out outn b8 tap_slice_even
xs9 vdd vss tap8 tap9 vbn vbp vbias vcas en9 tri out outn b9 tap_slice_odd
xs10 vdd vss tap9 tap10 vbn vbp vbias vcas en10 tri out outn b10 tap_slice_even
xs11 vdd vss tap10 tap11 vbn vbp vbias vcas en11 tri out outn b11 tap_slice_odd
xs12 vdd vss tap11 tap12 vbn vbp vbias vcas en12 tri out outn b12 tap_slice_even
xs13 vdd vss tap12 tap13 vbn vbp vbias vcas en13 tri out outn b13 tap_slice_odd
xs14 vdd vss tap13 tap14 vbn vbp vbias vcas en14 tri out outn b14 tap_slice_even
xs15 vdd vss tap14 tap15 vbn vbp vbias vcas en15 tri out outn b15 tap_slice_odd
xs16 vdd vss tap15 tap16 vbn vbp vbias vcas en16 tri out outn b16 tap_slice_even
xs17 vdd vss tap16 tap17 vbn vbp vbias vcas en17 tri out outn b17 tap_slice_odd
xs18 vdd vss tap17 tap18 vbn vbp vbias vcas en18 tri out outn b18 tap_slice_even
xs19 vdd vss tap18 tap19 vbn vbp vbias vcas en19 tri out outn b19 tap_slice_odd
xs20 vdd vss tap19 tap20 vbn vbp vbias vcas en20 tri out outn b20 tap_slice_even
xs21 vdd vss tap20 tap21 vbn vbp vbias vcas en21 tri out outn b21 tap_slice_odd
xs22 vdd vss tap21 tap22 vbn vbp vbias vcas en22 tri out outn b22 tap_slice_even
xs23 vdd vss tap22 tap23 vbn vbp vbias vcas en23 tri out outn b23 tap_slice_odd
xs24 vdd vss tap23 tap24 vbn vbp vbias vcas en24 tri out outn b24 tap_slice_even
xs25 vdd vss tap24 tap25 vbn vbp vbias vcas en25 tri out outn b25 tap_slice_odd
xs26 vdd vss tap25 tap26 vbn vbp vbias vcas en26 tri out outn b26 tap_slice_even
xs27 vdd vss tap26 tap27 vbn vbp vbias vcas en27 tri out outn b27 tap_slice_odd
xs28 vdd vss tap27 tap28 vbn vbp vbias vcas en28 tri out outn b28 tap_slice_even
xs29 vdd vss tap28 tap29 vbn vbp vbias vcas en29 tri out outn b29 tap_slice_odd
xs30 vdd vss tap29 tap30 vbn vbp vbias vcas en30 tri out outn b30 tap_slice_even
xs31 vdd vss tap30 tap31 vbn vbp vbias vcas en31 tri out outn b31 tap_slice_odd

* slice 32 sets fb; its gate and cell load tap 32 like the others and stay off
xs32 vdd vss tap31 tap32 vbn vbp vbias vcas vss vss out outn fb tap_slice_even

* end dummy loads tap 32 with a next stage
xdummy33 vdd vss tap32 d33 vbn vbp vcdl_stage
xrefr vdd vss vbias cell_reference
.ends tap_array
