Maksin unit cell timing and the cells' bias at start and on a change of selection
.include ../cells/current_cell.sp
.include ../cells/tap_shaper.sp
.include ../cells/tap_gate.sp
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u
xrefl vdd 0 vbias cell_reference
xrefr vdd 0 vbias cell_reference
xcb vdd 0 iref vcas vdd vbias cell_bias

* An even and an odd cell behind their gates, driven by ideal tap edges with a high time of
* exactly T/2 at vdd/2. The pulse bench judges the pulses on the line's own edges; these two
* figures stay as a check of the gate alone.
vtap tap 0 pulse(0 {vdd} 1n 150p 150p 4.85n 10n)
vtapn tapn 0 pulse({vdd} 0 1n 150p 150p 4.85n 10n)
xgeven vdd 0 tap oneven onbeven tap_gate
xceven 0 vdd oneven onbeven vbias vcas outeven dumpeven current_cell
xgodd vdd 0 tapn onbodd onodd tap_gate
xcodd 0 vdd onodd onbodd vbias vcas outodd dumpodd current_cell
voeven outeven 0 {vdd-0.27}
vdeven dumpeven 0 {vdd-0.27}
voodd outodd 0 {vdd-0.27}
vdodd dumpodd 0 {vdd-0.27}

* The cells' bias of a whole array, 32 sources and the two diodes, from a reference that
* appears at 10 ns. At 250 ns 31 of the cells are deselected at once, and the pump's bias
* current, read at icp2, must not follow.
vrefstep refstep 0 pwl(0 0 10n 0 10.1n {vdd})
irefstep refstep iref2 pwl(0 0 10n 0 10.1n 20u)
xcb2 vdd 0 iref2 vcas2 icp2 vbias2 cell_bias
vicp2 vdd icp2 0
vselstep selstep 0 pwl(0 {vdd} 250n {vdd} 250.1n 0)
xrefl2 vdd 0 vbias2 cell_reference
xrefr2 vdd 0 vbias2 cell_reference
xsettle0 0 vdd vdd 0 vbias2 vcas2 watched vdd current_cell
xsettle1 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle2 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle3 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle4 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle5 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle6 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle7 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle8 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle9 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle10 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle11 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle12 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle13 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle14 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle15 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle16 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle17 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle18 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle19 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle20 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle21 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle22 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle23 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle24 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle25 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle26 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle27 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle28 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle29 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle30 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
xsettle31 0 selstep vdd 0 vbias2 vcas2 settleout vdd current_cell
vwatched watched 0 {vdd-0.27}
vsettleout settleout 0 {vdd-0.27}

.control
* Width of each current pulse, third cycle, as charge over the full cell current. The gate
* edges couple through the switches' overlap into out, so a threshold crossing of i(vout)
* misplaces the edges by tens of ps; the charge is what the load sees.
tran 5p 32n 0 5p
meas tran fulleven find i(voeven) at=25n
meas tran fullodd find i(voodd) at=25n
meas tran qeven integ i(voeven) from=20.5n to=30.5n
meas tran qodd integ i(voodd) from=20.5n to=30.5n
let ideal_pulse_even_ps = (qeven/fulleven - 5e-9)*1e12
let ideal_pulse_odd_ps = (qodd/fullodd - 5e-9)*1e12
set pulse_even = "$&ideal_pulse_even_ps"
set pulse_odd = "$&ideal_pulse_odd_ps"

* time for the watched cell to come within 1% of its final current, before the deselection
tran 0.2n 400n 0 0.2n
meas tran settled find i(vwatched) at=249n
let high = settled*1.01
let low = settled*0.99
meas tran last_low when i(vwatched)=low cross=last from=10e-9 to=249e-9
let later = last_low
meas tran peak min i(vwatched) from=10e-9 to=249e-9
if peak < high
  meas tran last_high when i(vwatched)=high cross=last from=10e-9 to=249e-9
  if last_high > later
    let later = last_high
  end
end

* pump bias kick from the deselection
meas tran icp_before find i(vicp2) at=249n
meas tran icp_high max i(vicp2) from=250e-9 to=400e-9
meas tran icp_low min i(vicp2) from=250e-9 to=400e-9
let up = abs(icp_high - icp_before)
let down = abs(icp_low - icp_before)
let loop_bias_kick_pct = (up + down + abs(up - down))/2/abs(icp_before)*100
let bias_settle_ns = (later - 10e-9)*1e9
let ideal_pulse_even_ps = $pulse_even
let ideal_pulse_odd_ps = $pulse_odd
print ideal_pulse_even_ps ideal_pulse_odd_ps bias_settle_ns loop_bias_kick_pct
.endc
.end
