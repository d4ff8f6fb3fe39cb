* one slice of the line: stage, tap gate and unit cell, with estimated wire loads

.subckt tap_slice_even vdd vss in tap vbn vbp vbias vcas en tri out
xstage vdd vss in tap vbn vbp vcdl_stage
xgate vdd vss tap en tri on onb sel tap_gate_even
xcell vdd vss sel on onb vbias vcas out current_cell
ctap tap vss 3f
con on vss 1.5f
conb onb vss 1.5f
.ends tap_slice_even

.subckt tap_slice_odd vdd vss in tap vbn vbp vbias vcas en tri out
xstage vdd vss in tap vbn vbp vcdl_stage
xgate vdd vss tap en tri on onb sel tap_gate_odd
xcell vdd vss sel on onb vbias vcas out current_cell
ctap tap vss 3f
con on vss 1.5f
conb onb vss 1.5f
.ends tap_slice_odd
