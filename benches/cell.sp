Maksin unit current cell
.include ../cells/current_cell.sp
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u

* four cells on one bias, steered to out, with the two reference diodes of the array
xrefl vdd 0 vbias cell_reference
xrefr vdd 0 vbias cell_reference
xcb vdd 0 iref vcas vdd vbias cell_bias
xcell 0 vdd vdd 0 vbias vcas out vdd current_cell
xcell2 0 vdd vdd 0 vbias vcas out2 vdd current_cell
xcell3 0 vdd vdd 0 vbias vcas out3 vdd current_cell
xcell4 0 vdd vdd 0 vbias vcas out4 vdd current_cell
vout out 0 {vdd-0.27}
vout2 out2 0 {vdd-0.27}
vout3 out3 0 {vdd-0.27}
vout4 out4 0 {vdd-0.27}

.control
op
let level = v(vdd) - 0.27
set mean_level = "$&level"
let cell1 = -i(vout)*1e6
let mean4 = -(i(vout) + i(vout2) + i(vout3) + i(vout4))/4*1e6

* The shared bias diode moves all cells together and changes only the amplitude, so a cell
* is judged against the mean of four on the same bias. That difference holds 3/4 of the
* cell's own variance, hence the 1/sqrt(3/4). It is given about the 40 uA design current,
* so that sigma/mean reads the relative spread.
let current_ua = 40*(1 + (cell1 - mean4)/mean4/sqrt(0.75))
set judged = "$&current_ua"
set cell_level = "$&cell1"
set mean_level4 = "$&mean4"

* out swept down to the lowest level of triangle mode
dc vout 0.3 2.0 0.01
meas dc low find i(vout) at=0.45
meas dc top find i(vout) at=$mean_level
let loss = (1 - low/top)*100
set triangle_loss = "$&loss"

* The cells' current at 1.62 V against 1.98 V, at this corner's process and temperature,
* with out at its mean level below each supply
alterparam vdd = 1.98
reset
op
let high_supply = -i(vout)
set high_ua = "$&high_supply"
alterparam vdd = 1.62
reset
op
let low_supply = -i(vout)
let feed_droop_pct = (1 - low_supply/$high_ua)*100
set droop = "$&feed_droop_pct"

let current_ua = $judged
let cell_ua = $cell_level
let mean_ua = $mean_level4
let triangle_loss_pct = $triangle_loss
let feed_droop_pct = $droop
print current_ua cell_ua mean_ua triangle_loss_pct feed_droop_pct
.endc
.end
