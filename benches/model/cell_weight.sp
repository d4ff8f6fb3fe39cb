Maksin model input, unit cell current and output conductance over the range of out
.include signoff_header.spice
.include signoff_cells.spice
.include ../../cells/current_cell.sp

vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u
xcb vdd 0 iref vcas icp vbias cell_bias
vicp icp vdd 0

* one cell steered to out, on the bias that the array's cells share
xcell 0 vdd vdd 0 vbias vcas out vdd current_cell
xrefl vdd 0 vbias cell_reference
xrefr vdd 0 vbias cell_reference
vout out 0 {vdd-0.27}

.control
set num_threads=1
op
let level = v(vdd) - 0.27
let upper = level + 0.05
let lower = level - 0.05
set at_level = "$&level"
set at_upper = "$&upper"
set at_lower = "$&lower"
dc vout 0.3 2.0 0.005
meas dc current find i(vout) at=$at_level
meas dc current_upper find i(vout) at=$at_upper
meas dc current_lower find i(vout) at=$at_lower
let out_level_v = $at_level
let weight_ua = -current*1e6
let gout_us = -(current_upper - current_lower)/0.1*1e6
print out_level_v weight_ua gout_us
.endc
.end
