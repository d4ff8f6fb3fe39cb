* the tapped line: 33 slices between two dummy stages
.include vcdl_stage.sp
.include tap_shaper.sp
.include tap_gate.sp
.include current_cell.sp
.include tap_buffer.sp
.include tap_slice.sp

.subckt tap_array vdd vss clk0 vbn vbp vbias vcas sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 out outn ref fb

* front dummy gives stage 0 the input edge of every other stage
xdummy0 vdd vss clk0 d0 vbn vbp vcdl_stage

* reference diodes of the unit sources, one at each end, so the bias rail is fed from both
xrefl vdd vss vbias cell_reference

* slices 0 to 31; the buffer of slice 0 drives ref through its own inverter
xs0 vdd vss d0 tap0 vbn vbp vbias vcas sel0 out outn b0 tap_slice_detector
xrefdrv vdd vss b0 ref ref_driver
xs1 vdd vss tap0 tap1 vbn vbp vbias vcas sel1 out outn tap_slice_odd
xs2 vdd vss tap1 tap2 vbn vbp vbias vcas sel2 out outn tap_slice_even
xs3 vdd vss tap2 tap3 vbn vbp vbias vcas sel3 out outn tap_slice_odd
xs4 vdd vss tap3 tap4 vbn vbp vbias vcas sel4 out outn tap_slice_even
xs5 vdd vss tap4 tap5 vbn vbp vbias vcas sel5 out outn tap_slice_odd
xs6 vdd vss tap5 tap6 vbn vbp vbias vcas sel6 out outn tap_slice_even
xs7 vdd vss tap6 tap7 vbn vbp vbias vcas sel7 out outn tap_slice_odd
xs8 vdd vss tap7 tap8 vbn vbp vbias vcas sel8 out outn tap_slice_even
xs9 vdd vss tap8 tap9 vbn vbp vbias vcas sel9 out outn tap_slice_odd
xs10 vdd vss tap9 tap10 vbn vbp vbias vcas sel10 out outn tap_slice_even
xs11 vdd vss tap10 tap11 vbn vbp vbias vcas sel11 out outn tap_slice_odd
xs12 vdd vss tap11 tap12 vbn vbp vbias vcas sel12 out outn tap_slice_even
xs13 vdd vss tap12 tap13 vbn vbp vbias vcas sel13 out outn tap_slice_odd
xs14 vdd vss tap13 tap14 vbn vbp vbias vcas sel14 out outn tap_slice_even
xs15 vdd vss tap14 tap15 vbn vbp vbias vcas sel15 out outn tap_slice_odd
xs16 vdd vss tap15 tap16 vbn vbp vbias vcas sel16 out outn tap_slice_even
xs17 vdd vss tap16 tap17 vbn vbp vbias vcas sel17 out outn tap_slice_odd
xs18 vdd vss tap17 tap18 vbn vbp vbias vcas sel18 out outn tap_slice_even
xs19 vdd vss tap18 tap19 vbn vbp vbias vcas sel19 out outn tap_slice_odd
xs20 vdd vss tap19 tap20 vbn vbp vbias vcas sel20 out outn tap_slice_even
xs21 vdd vss tap20 tap21 vbn vbp vbias vcas sel21 out outn tap_slice_odd
xs22 vdd vss tap21 tap22 vbn vbp vbias vcas sel22 out outn tap_slice_even
xs23 vdd vss tap22 tap23 vbn vbp vbias vcas sel23 out outn tap_slice_odd
xs24 vdd vss tap23 tap24 vbn vbp vbias vcas sel24 out outn tap_slice_even
xs25 vdd vss tap24 tap25 vbn vbp vbias vcas sel25 out outn tap_slice_odd
xs26 vdd vss tap25 tap26 vbn vbp vbias vcas sel26 out outn tap_slice_even
xs27 vdd vss tap26 tap27 vbn vbp vbias vcas sel27 out outn tap_slice_odd
xs28 vdd vss tap27 tap28 vbn vbp vbias vcas sel28 out outn tap_slice_even
xs29 vdd vss tap28 tap29 vbn vbp vbias vcas sel29 out outn tap_slice_odd
xs30 vdd vss tap29 tap30 vbn vbp vbias vcas sel30 out outn tap_slice_even
xs31 vdd vss tap30 tap31 vbn vbp vbias vcas sel31 out outn tap_slice_odd

* slice 32 sets fb; its gate and cell load tap 32 like the others and stay off
xs32 vdd vss tap31 tap32 vbn vbp vbias vcas vss out outn fb tap_slice_detector

* end dummy loads tap 32 with a next stage
xdummy33 vdd vss tap32 d33 vbn vbp vcdl_stage
xrefr vdd vss vbias cell_reference
.ends tap_array
