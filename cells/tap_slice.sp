* one slice of the line: stage, tap gate, unit cell and tap load or buffer

* An even cell conducts while its tap is high and an odd cell while its tap is low, so the two
* slices differ only in which gate output drives on. Only slices 0 and 32 drive the detector,
* so they carry the whole tap buffer and every other slice carries its input stage and an equal
* load in place of its output stage. Each tap then sees the same load.
.subckt tap_slice_even vdd vss in tap vbn vbp vbias vcas sel out outn
xstage vdd vss in tap vbn vbp vcdl_stage
xgate vdd vss tap on onb tap_gate
xcell vss sel on onb vbias vcas out outn current_cell
xload vdd vss tap tap_load
.ends tap_slice_even

.subckt tap_slice_odd vdd vss in tap vbn vbp vbias vcas sel out outn
xstage vdd vss in tap vbn vbp vcdl_stage
xgate vdd vss tap onb on tap_gate
xcell vss sel on onb vbias vcas out outn current_cell
xload vdd vss tap tap_load
.ends tap_slice_odd

* even slice with its buffer, for slices 0 and 32
.subckt tap_slice_detector vdd vss in tap vbn vbp vbias vcas sel out outn buf
xstage vdd vss in tap vbn vbp vcdl_stage
xgate vdd vss tap on onb tap_gate
xcell vss sel on onb vbias vcas out outn current_cell
xbuf vdd vss tap buf tap_buffer
.ends tap_slice_detector
