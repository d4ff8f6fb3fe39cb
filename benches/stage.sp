Maksin delay stage at its locked bias
.include ../cells/tap_slice.sp
.include ../cells/tap_array.sp

* vc is searched so that the mean stage delay over the line is T/64, as the loop sets it;
* the stage under test (slice 16) then keeps its own spread against that mean
.param vcx=1.2
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u
vvc vc 0 {vcx}

* one rising edge at 0.5 ns and one falling edge at 8.5 ns through 50 ohm
vclk clksource 0 pulse(0 {vdd} 0.4n 100p 100p 7.9n 40n)
rclk clksource clk 50

xclkrx vdd 0 clk clk0 clkrx
xarray vdd 0 clk0 vbn vbp iref vcas 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 out ref fb tap_array
xvb vdd 0 vc iref vbn vbp vcdl_bias
xcb vdd 0 iref vcas icp cell_bias
xcp vdd 0 0 0 icp 0 vcp charge_pump
vcp vcp 0 {vdd/2}
rout out vdd 800
cvbn vbn 0 60f
cvbp vbp 0 60f

.save v(xarray.tap0) v(xarray.tap15) v(xarray.tap16) v(xarray.tap32) v(vdd)
.tran 20p 14n 0 20p
.control

* bisection on the rising-edge span; state in shell variables, which outlive each run's plot
set lo = 0.4
set hi = 1.98
foreach pass 1 2 3 4 5 6 7 8
  let middle = ($lo + $hi)/2
  set vmid = "$&middle"
  alterparam vcx = $vmid
  reset
  run
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  meas tran t0 when v(xarray.tap0)=$&half rise=1
  let t32 = 1
  meas tran t32 when v(xarray.tap32)=$&half rise=1
  if t32 - t0 > 5e-9
    set lo = $vmid
  else
    set hi = $vmid
  end
end

* stage 16 at the bias found
let middle = ($lo + $hi)/2
set vlock = "$&middle"
alterparam vcx = $vlock
reset
run
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran t0 when v(xarray.tap0)=$&half rise=1
meas tran t32 when v(xarray.tap32)=$&half rise=1
meas tran in_fall when v(xarray.tap15)=$&half fall=1
meas tran out_rise when v(xarray.tap16)=$&half rise=1
meas tran in_rise when v(xarray.tap15)=$&half rise=1
meas tran out_fall when v(xarray.tap16)=$&half fall=1
let rise_delay_ps = (out_rise - in_fall)*1e12
let fall_delay_ps = (out_fall - in_rise)*1e12
let line_stage_ps = (t32 - t0)/32*1e12
let vc_lock_v = $vlock
print rise_delay_ps fall_delay_ps line_stage_ps vc_lock_v
.endc
.end
