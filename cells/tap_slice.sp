* one slice of the line: stage, tap gate, unit cell and tap buffer

* Every slice carries a tap buffer, so each tap sees the same load. Only the buffers of
* slices 0 and 32 drive the detector; the others drive nothing. An even cell conducts while
* its tap is high and an odd cell while its tap is low, so the two slices differ only in
* which gate output drives on.
.subckt tap_slice_even vdd vss in tap vbn vbp vbias vcas en tri out outn buf
xstage vdd vss in tap vbn vbp vcdl_stage
xgate vdd vss tap en tri on onb sel tap_gate
xcell vss sel on onb vbias vcas out outn current_cell
xbuf vdd vss tap buf tap_buffer
.ends tap_slice_even

.subckt tap_slice_odd vdd vss in tap vbn vbp vbias vcas en tri out outn buf
xstage vdd vss in tap vbn vbp vcdl_stage
xgate vdd vss tap en tri onb on sel tap_gate
xcell vss sel on onb vbias vcas out outn current_cell
xbuf vdd vss tap buf tap_buffer
.ends tap_slice_odd
