Maksin phase detector and charge pump offset at lock
.include ../cells/tap_array.sp

.param vcx=0.9 shift=0
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u
vvc vc 0 {vcx}
xcb vdd 0 iref vcas icp vbias cell_bias
xvb vdd 0 vc iref vbn vbp 0 dump vcdl_bias
cvbn vbn 0 80f
cvbp vbp 0 80f
vout out 0 {vdd-0.27}
voutn outn 0 {vdd-0.27}
xrefl vdd 0 vbias cell_reference
xrefr vdd 0 vbias cell_reference

* Two short lines of real slices give tap 0 its falling edge and tap 32 its rising edge at
* the same time, with the slopes and loads of the array. shift moves the fb side only.
vclka clka 0 pulse(0 {vdd} 4n 100p 100p 4.9n 10n)
vclkb clkb 0 pulse({vdd} 0 {4n+shift} 100p 100p 4.9n 10n)
xda vdd 0 clka da vbn vbp vcdl_stage
xsa0 vdd 0 da tap0 vbn vbp vbias vcas 0 out outn ba0 tap_slice_detector
xrefdrv vdd 0 ba0 ref ref_driver
xsa1 vdd 0 tap0 ta1 vbn vbp vbias vcas 0 out outn tap_slice_odd
xea vdd 0 ta1 ea vbn vbp vcdl_stage
xdb vdd 0 clkb db vbn vbp vcdl_stage
xsb0 vdd 0 db tap32 vbn vbp vbias vcas 0 out outn fb tap_slice_detector
xsb1 vdd 0 tap32 tb1 vbn vbp vbias vcas 0 out outn tap_slice_odd
xeb vdd 0 tb1 eb vbn vbp vcdl_stage

* wires of the drawn array, from its extraction: 4.4 fF on each tap, 25 fF from each
* buffer to the array's edge and 10 fF on to the detector
cwda da 0 4.4f
cwtap0 tap0 0 4.4f
cwta1 ta1 0 4.4f
cwdb db 0 4.4f
cwtap32 tap32 0 4.4f
cwtb1 tb1 0 4.4f
cref ref 0 35f
cfb fb 0 35f

* detector armed by the first tap 0 rise after rst
vrst rst 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
xpfd vdd 0 rst ref fb up dn pfd
xcp vdd 0 up dn icp 0 vc dump charge_pump
cdump dump 0 50f

.save v(vdd) v(xsa0.xgate.tapb) v(xsb0.xgate.tapb) v(tap0) v(ta1) v(tap32) v(tb1) v(ref) v(fb) v(up) v(dn) i(vvc)
.tran 5p 5.5n 0 5p
.control

* each run makes a new plot, so results are carried in shell variables
op
let half = v(vdd)/2
set threshold = "$&half"

* bisection for the vc at which a stage takes T/64, mean of its rise and fall
set lo = 0.2
set hi = 1.3
foreach pass 1 2 3 4 5 6 7
  let middle = ($lo + $hi)/2
  set vmid = "$&middle"
  alterparam vcx = $vmid
  reset
  tran 5p 5.5n 0 5p
  meas tran rise0 when v(tap0)=$threshold rise=1
  meas tran fall1 when v(ta1)=$threshold fall=1
  meas tran fall32 when v(tap32)=$threshold fall=1
  meas tran rise33 when v(tb1)=$threshold rise=1
  if (fall1 - rise0 + rise33 - fall32)/2 > 156.25e-12
    set lo = $vmid
  else
    set hi = $vmid
  end
end
let middle = ($lo + $hi)/2
set vlock = "$&middle"

* two cycles with the taps aligned and two with fb 100 ps late, judged on the second
alterparam vcx = $vlock
alterparam shift = 0
reset
tran 5p 27n 0 5p
meas tran q_aligned integ i(vvc) from=16n to=26n
meas tran q_before integ i(vvc) from=6n to=16n
* A tap's time is where its own gate's inverter switches, since that inverter times the cell.
* At vdd/2 a falling and a rising tap differ from it by opposite amounts at process skew: read
* there, sf and fs seemed 60 ps apart.
meas tran tap0_fall when v(xsa0.xgate.tapb)=$threshold rise=2
meas tran tap32_rise when v(xsb0.xgate.tapb)=$threshold fall=2
meas tran ref_rise when v(ref)=$threshold rise=2
meas tran fb_rise when v(fb)=$threshold rise=2
meas tran up_rise when v(up)=$threshold rise=2
meas tran up_fall when v(up)=$threshold fall=2
meas tran dn_rise when v(dn)=$threshold rise=2
meas tran dn_fall when v(dn)=$threshold fall=2
let skew = tap32_rise - tap0_fall
set skew_aligned = "$&skew"
let buffers = fb_rise - ref_rise - skew
set buffers_late = "$&buffers"
let widths = up_fall - up_rise - dn_fall + dn_rise
set width_difference = "$&widths"
let detector = widths - (fb_rise - ref_rise)
set detector_late = "$&detector"
let drift = q_aligned - q_before
set charge_drift = "$&drift"
set charge_aligned = "$&q_aligned"

alterparam shift = 100p
reset
tran 5p 27n 0 5p
meas tran q_late integ i(vvc) from=16n to=26n
meas tran tap0_fall when v(xsa0.xgate.tapb)=$threshold rise=2
meas tran tap32_rise when v(xsb0.xgate.tapb)=$threshold fall=2

* charge at zero skew, and the skew that the loop settles at to cancel it
let skew_late = tap32_rise - tap0_fall
let slope = (q_late - $charge_aligned)/(skew_late - $skew_aligned)
let charge = $charge_aligned - slope*$skew_aligned
let vc_lock_v = $vlock
let icp_ua = slope*1e6
let charge_fc = charge*1e15
let drift_fc = $charge_drift*1e15
let span_offset_ps = -charge/slope*1e12
let span_offset_pct = span_offset_ps/5000*100
let buffers_ps = -$buffers_late*1e12
let detector_ps = -$detector_late*1e12
let pump_ps = -($charge_aligned/slope - $width_difference)*1e12
let skew_ps = $skew_aligned*1e12
print vc_lock_v skew_ps icp_ua charge_fc drift_fc span_offset_ps span_offset_pct buffers_ps detector_ps pump_ps
.endc
.end
