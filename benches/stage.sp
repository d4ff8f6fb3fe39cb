Maksin delay stage at its locked bias
.include ../cells/tap_array.sp

* vc is trimmed so that the line spans T/2, as the loop sets it; the stage under test
* (slice 16) then keeps its own spread against the mean stage of the line
.param vcx=1.0
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u
vvc vc 0 {vcx}

* one rising edge at 0.5 ns and one falling edge at 8.5 ns through 50 ohm
vclk clksource 0 pulse(0 {vdd} 0.4n 100p 100p 7.9n 40n)
rclk clksource clk 50

xclkrx vdd 0 clk clk0 clkrx
xarray vdd 0 clk0 vbn vbp vbias vcas 0 0 0 0 0 vdd 0 vdd vdd 0 vdd vdd vdd 0 vdd vdd vdd vdd vdd 0 vdd vdd vdd 0 vdd vdd 0 vdd 0 0 0 0 out outn ref fb tap_array
xvb vdd 0 vc iref vbn vbp 0 dump vcdl_bias
xcb vdd 0 iref vcas icp vbias cell_bias
xcp vdd 0 0 0 icp 0 vcp dump charge_pump
vcp vcp 0 {vdd/2}
rout out vdd 800
routn outn vdd 800
cvbn vbn 0 60f
cvbp vbp 0 60f

.save v(xarray.tap0) v(xarray.tap15) v(xarray.tap16) v(xarray.tap32) v(vdd)
.tran 20p 14n 0 20p
.control

* secant search of vc for a span of 5 ns, from two points about lock. The line's speed
* (1/span) is close to linear in vc, so the search runs on it. Results are carried in
* shell variables, which outlive each run's plot
set va = 1.0
set vb = 0.8
alterparam vcx = $va
reset
tran 20p 8.5n 0 20p
meas tran supply find v(vdd) at=1n
let half = supply/2
set threshold = "$&half"
set vtop = "$&supply"
meas tran t0 when v(xarray.tap0)=$threshold rise=1
let t32 = t0 + 7.5e-9
meas tran t32 when v(xarray.tap32)=$threshold rise=1
let speed = 1/(t32 - t0)
set sa = "$&speed"
foreach pass 1 2 3
  alterparam vcx = $vb
  reset

  * only the last run needs the falling edge, so the trim runs stop at 8.5 ns
  if $pass < 3
    tran 20p 8.5n 0 20p
  else
    tran 20p 14n 0 20p
  end
  meas tran t0 when v(xarray.tap0)=$threshold rise=1
  let t32 = t0 + 7.5e-9
  meas tran t32 when v(xarray.tap32)=$threshold rise=1
  let speed = 1/(t32 - t0)
  set sb = "$&speed"
  if $pass < 3
    let next = $vb + (2e8 - $sb)*($vb - $va)/($sb - $sa)
    if next < 0.3
      let next = 0.3
    end
    if next > $vtop
      let next = $vtop
    end
    set va = $vb
    set sa = $sb
    set vb = "$&next"
  end
end

* stage 16 at the last vc, scaled to a span of exactly 5 ns so that the trim's residue
* does not add to the spread
meas tran in_fall when v(xarray.tap15)=$threshold fall=1
meas tran out_rise when v(xarray.tap16)=$threshold rise=1
meas tran in_rise when v(xarray.tap15)=$threshold rise=1
meas tran out_fall when v(xarray.tap16)=$threshold fall=1
let scale = 5e-9/(t32 - t0)
let rise_delay_ps = (out_rise - in_fall)*scale*1e12
let fall_delay_ps = (out_fall - in_rise)*scale*1e12
let line_stage_ps = (t32 - t0)/32*1e12
let trim_error_pct = (1/scale - 1)*100
let vc_lock_v = $vb
print rise_delay_ps fall_delay_ps line_stage_ps trim_error_pct vc_lock_v
.endc
.end
