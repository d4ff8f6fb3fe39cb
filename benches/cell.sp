Maksin unit current cell
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u

* cell steered to out, biased from the reference as in the circuit
xcb vdd 0 iref vcas vdd cell_bias
xcell vdd 0 vdd vdd 0 iref vcas out current_cell
vout out 0 {vdd-0.27}

.control
op
let level = v(vdd) - 0.27
set mean_level = "$&level"
let current_ua = -i(vout)*1e6
set nominal = "$&current_ua"

* out swept down to the lowest level of triangle mode
dc vout 0.3 2.0 0.01
meas dc low find i(vout) at=0.45
meas dc top find i(vout) at=$mean_level
let current_ua = $nominal
let triangle_loss_pct = (1 - low/top)*100
print current_ua triangle_loss_pct
.endc
.end
