Maksin edge jitter estimated from noise at operating points
.include ../cells/tap_array.sp

.param vcx=1.0
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u
vvc vc 0 dc {vcx} ac 1

* line at its locked bias, one rising clock edge at 0.5 ns and one falling edge at 8.5 ns
vclk clksource 0 pulse(0 {vdd} 0.4n 100p 100p 7.9n 40n)
rclk clksource clk 50
xclkrx vdd 0 clk clk0 clkrx
xarray vdd 0 clk0 vbn vbp vbias vcas 0 0 0 0 0 vdd 0 vdd vdd 0 vdd vdd vdd 0 vdd vdd vdd vdd vdd 0 vdd vdd vdd 0 vdd vdd 0 vdd 0 0 0 0 out outn ref fb tap_array
xvb vdd 0 vc iref vbn vbp 0 dump vcdl_bias
xcb vdd 0 iref vcas icp vbias cell_bias
rout out vdd 800
routn outn vdd 800
cvbn vbn 0 60f
cvbp vbp 0 60f

* detector with ref and fb crossing together at 9 ns, for the width of its pulses
vrst rst 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
vref refedge 0 pulse(0 {vdd} 4n 50p 50p 4.95n 10n)
vfb fbedge 0 pulse(0 {vdd} 9n 50p 50p 4.95n 10n)
xpfd vdd 0 rst refedge fbedge up dn pfd
xcp vdd 0 up dn icp 0 vc dump charge_pump

* Stage copies for the noise runs. Each output is held at mid-swing, and an H source turns
* the current in its zero source into a voltage, because .noise only reads voltages. The
* quiet copy sits on noiseless sources set to the rails' operating point, so the biased copy's
* excess is the noise of the bias.
vinstage stagein 0 dc 0 ac 1
vmid mid 0 {vdd/2}
xbiased vdd 0 stagein biasedout vbn vbp vcdl_stage
vbiasedsense biasedout mid 0
hbiased biasedcurrent 0 vbiasedsense 1
vquietn vbnq 0 0.6
vquietp vbpq 0 0.9
xquiet vdd 0 stagein quietout vbnq vbpq vcdl_stage
vquietsense quietout mid 0
hquiet quietcurrent 0 vquietsense 1

* receiver copy
vinrx rxin 0 dc 0 ac 1
xrx vdd 0 rxin rxout clkrx
vrxsense rxout mid 0
hrx rxcurrent 0 vrxsense 1

* charge pump copy on its own reference, output held at vc
irefpump refsupply irefpump 20u
xcbpump vdd 0 irefpump vcaspump icppump cell_bias
vpumpup pumpup 0 {vdd}
vpumpdn pumpdn 0 {vdd}
xpump vdd 0 pumpup pumpdn icppump 0 pumpout charge_pump
vpumpsense pumpout vc 0
hpump pumpcurrent 0 vpumpsense 1

.save v(vdd) v(xarray.tap0) v(xarray.tap15) v(xarray.tap16) v(xarray.tap32)
.save v(clk0) v(xclkrx.c1) v(up) v(dn)
.save i(vbiasedsense) i(vquietsense) i(vrxsense) i(vpumpsense)
.tran 20p 8.5n 0 20p
.control

* each run makes a new plot, so results are carried in shell variables
set clock = 100e6
set fstart = 1e4

* Sampled once a cycle, a span error is corrected one cycle later by the share K, so the
* correction is L = K/(z - 1 + K) of the error. Above half the clock rate the log grid can't
* follow the ripple of L, so its mean over a period is used there (0 for Re L, K/(2 - K) for
* its power).
define window(f, t) sin(pi*f*t)/(pi*f)
define below(f) f lt $clock/2
define loopdenominator(f, k) 1 - 2*(1 - k)*cos(2*pi*f/$clock) + (1 - k)^2
define loopreal(f, k) below(f)*k*(cos(2*pi*f/$clock) - 1 + k)/loopdenominator(f, k)
define looppower(f, k) below(f)*k*k/loopdenominator(f, k) + (1 - below(f))*k/(2 - k)
define loopresidual(f, k) 1 - 2*loopreal(f, k) + looppower(f, k)

* secant search of vc for a span of T/2, as in the stage bench
run
meas tran supply find v(vdd) at=1n
let half = supply/2
set threshold = "$&half"
set vtop = "$&supply"
meas tran t0 when v(xarray.tap0)=$threshold rise=1
let t32 = t0 + 7.5e-9
meas tran t32 when v(xarray.tap32)=$threshold rise=1
let speed = 1/(t32 - t0)
set va = 1.0
set vb = 0.8
set sa = "$&speed"
foreach pass 1 2 3
  alterparam vcx = $vb
  reset

  * the last run also takes the falling edge, at a finer step for the slopes
  if $pass < 3
    tran 20p 8.5n 0 20p
  else
    tran 10p 14n 0 10p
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
set vlock = $vb
let span = t32 - t0
set span = "$&span"

* slopes at mid-swing of stage 16 and of the receiver, with each input at that moment
let tap_slope = deriv(v(xarray.tap16))
let rx_slope = deriv(v(clk0))
let c1_slope = deriv(v(xclkrx.c1))
meas tran rise_slope find tap_slope when v(xarray.tap16)=$threshold rise=1
meas tran rise_input find v(xarray.tap15) when v(xarray.tap16)=$threshold rise=1
meas tran fall_slope find tap_slope when v(xarray.tap16)=$threshold fall=1
meas tran fall_input find v(xarray.tap15) when v(xarray.tap16)=$threshold fall=1
meas tran rx_rise_slope find rx_slope when v(clk0)=$threshold rise=1
meas tran rx_fall_slope find rx_slope when v(clk0)=$threshold fall=1
meas tran c1_rise_slope find c1_slope when v(xclkrx.c1)=$threshold rise=1
meas tran c1_fall_slope find c1_slope when v(xclkrx.c1)=$threshold fall=1
set rise_input = "$&rise_input"
set fall_input = "$&fall_input"

* Each window is the time that the edge's current takes to carry its node to mid-swing at
* the slope it has there. The noise charge of that window, over the current, is the edge's
* timing error.
let window = $threshold/abs(rise_slope)
set window_rise = "$&window"
let window = $threshold/abs(fall_slope)
set window_fall = "$&window"
let window = $threshold/abs(rx_rise_slope)
set window_rx_rise = "$&window"
let window = $threshold/abs(rx_fall_slope)
set window_rx_fall = "$&window"
let window = $threshold/abs(c1_rise_slope)
set window_c1_rise = "$&window"
let window = $threshold/abs(c1_fall_slope)
set window_c1_fall = "$&window"

* detector pulse width, mean of up and down
meas tran up_rise when v(up)=$threshold rise=1
meas tran up_fall when v(up)=$threshold fall=1
meas tran dn_rise when v(dn)=$threshold rise=1
meas tran dn_fall when v(dn)=$threshold fall=1
let width = (up_fall - up_rise + dn_fall - dn_rise)/2
set pulse_width = "$&width"

* span and stage current 20 mV below lock, for the loop gain and the delay's sensitivity
* to the starving current
let lower = $vlock - 0.02
set vlower = "$&lower"
alterparam vcx = $vlower
reset
tran 20p 8.5n 0 20p
meas tran t0 when v(xarray.tap0)=$threshold rise=1
let t32 = t0 + 7.5e-9
meas tran t32 when v(xarray.tap32)=$threshold rise=1
let span = t32 - t0
set span_lower = "$&span"
alter vinstage dc = $rise_input
op
let current = abs(i(vbiasedsense))
set rise_current_lower = "$&current"
alter vinstage dc = $fall_input
op
let current = abs(i(vbiasedsense))
set fall_current_lower = "$&current"

* KLU can't run .noise, so the rest runs on the sparse solver. A noise run saves nothing
* under a .save list, so every vector is saved from here on.
alterparam vcx = $vlock
reset
option sparse
save all

* quiet rails at the operating point of the real ones
op
let rail = v(vbn)
set rail_n = "$&rail"
let rail = v(vbp)
set rail_p = "$&rail"
alter vquietn dc = $rail_n
alter vquietp dc = $rail_p

* pump current and loop capacitance, from the pump copy with only its up current on vc
alter vpumpdn dc = 0
op
let current = abs(i(vpumpsense))
set pump_current = "$&current"
ac lin 1 1e6 1e6
let capacitance = abs(imag(i(vpumpsense)))/(2*pi*1e6)
set loop_capacitance = "$&capacitance"
alter vpumpdn dc = $vtop
let gain = abs($span_lower - $span)/0.02*$pump_current/$loop_capacitance
set gain = "$&gain"

* rising edges: the stage's pmos with its input low, the receiver's pmos with clk high
alter vinstage dc = $rise_input
alter vinrx dc = $vtop
op
let current = abs(i(vquietsense))
set rise_current = "$&current"
let current = abs(i(vrxsense))
set rx_rise_current = "$&current"

let sensitivity = abs(($span_lower - $span)/$span)/(1 - $rise_current_lower/$rise_current)
set rise_sensitivity = "$&sensitivity"

* Bias noise moves every stage that the edge passes, so its window is the span, weighted by
* the delay's sensitivity to the current.
noise v(quietcurrent) vinstage dec 40 $fstart 1e11
setplot previous
let s = onoise_spectrum^2/$rise_current^2
let w = window(frequency, $window_rise)
let sum = integ(s*w*w)
let own = sum[length(sum) - 1]
set own_rise = "$&own"
let sum = integ(s*w*w*loopreal(frequency, $gain))
let own = sum[length(sum) - 1]
set real_rise = "$&own"
let sum = integ(s*w*w*looppower(frequency, $gain))
let own = sum[length(sum) - 1]
set power_rise = "$&own"
let w = window(frequency, $span)
let sum = integ(s*w*w*loopresidual(frequency, $gain))
let quiet = sum[length(sum) - 1]
set quiet_rise = "$&quiet"

noise v(biasedcurrent) vinstage dec 40 $fstart 1e11
setplot previous
let s = onoise_spectrum^2/$rise_current^2
let w = window(frequency, $span)
let sum = integ(s*w*w*loopresidual(frequency, $gain))
let biased = sum[length(sum) - 1]
set biased_rise = "$&biased"

* The receiver's first inverter is half its second at the same p to n ratio, so its
* relative current noise is taken as twice the second's of the same type: the pmos here
* sets c1's rise, which belongs to the falling clock edge.
noise v(rxcurrent) vinrx dec 40 $fstart 1e11
setplot previous
let s = onoise_spectrum^2/$rx_rise_current^2
let w = window(frequency, $window_rx_rise)
let sum = integ(s*w*w)
let rx = sum[length(sum) - 1]
set rx_clk0_rise = "$&rx"
let w = window(frequency, $window_c1_rise)
let sum = integ(2*s*w*w)
let rx = sum[length(sum) - 1]
set rx_c1_rise = "$&rx"

* falling edges: the nmos side of both
alter vinstage dc = $fall_input
alter vinrx dc = 0
op
let current = abs(i(vquietsense))
set fall_current = "$&current"
let current = abs(i(vrxsense))
set rx_fall_current = "$&current"

let sensitivity = abs(($span_lower - $span)/$span)/(1 - $fall_current_lower/$fall_current)
set fall_sensitivity = "$&sensitivity"

noise v(quietcurrent) vinstage dec 40 $fstart 1e11
setplot previous
let s = onoise_spectrum^2/$fall_current^2
let w = window(frequency, $window_fall)
let sum = integ(s*w*w)
let own = sum[length(sum) - 1]
set own_fall = "$&own"
let sum = integ(s*w*w*loopreal(frequency, $gain))
let own = sum[length(sum) - 1]
set real_fall = "$&own"
let sum = integ(s*w*w*looppower(frequency, $gain))
let own = sum[length(sum) - 1]
set power_fall = "$&own"
let w = window(frequency, $span)
let sum = integ(s*w*w*loopresidual(frequency, $gain))
let quiet = sum[length(sum) - 1]
set quiet_fall = "$&quiet"

noise v(biasedcurrent) vinstage dec 40 $fstart 1e11
setplot previous
let s = onoise_spectrum^2/$fall_current^2
let w = window(frequency, $span)
let sum = integ(s*w*w*loopresidual(frequency, $gain))
let biased = sum[length(sum) - 1]
set biased_fall = "$&biased"

noise v(rxcurrent) vinrx dec 40 $fstart 1e11
setplot previous
let s = onoise_spectrum^2/$rx_fall_current^2
let w = window(frequency, $window_rx_fall)
let sum = integ(s*w*w)
let rx = sum[length(sum) - 1]
set rx_clk0_fall = "$&rx"
let w = window(frequency, $window_c1_fall)
let sum = integ(2*s*w*w)
let rx = sum[length(sum) - 1]
set rx_c1_fall = "$&rx"

* Pump noise on vc during the detector's pulses moves the span as a charge error does, which
* the loop passes below its bandwidth and spreads over the cycles above it.
noise v(pumpcurrent) vvc dec 40 $fstart 1e11
setplot previous
let s = onoise_spectrum^2/$pump_current^2
let w = window(frequency, $pulse_width)
let sum = integ(s*w*w*looppower(frequency, $gain))
let pump = sum[length(sum) - 1]
set pump = "$&pump"

* Tap k is n = k + 2 stages after clk0, and the loop corrects it by n/32 of the span's
* correction, which shares n - 2 stages with it. The bias and the pump move the span as a
* whole, so tap k takes n/32 of their error.
let stage = ($own_rise + $own_fall)/2
let real = ($real_rise + $real_fall)/2
let power = ($power_rise + $power_fall)/2
let n = vector(32) + 2
let own = n*stage - 2*n*(n - 2)/32*real + n*n/32*power
let sensitivity = ($rise_sensitivity + $fall_sensitivity)/2
let bias = sensitivity^2*($biased_rise - $quiet_rise + $biased_fall - $quiet_fall)/2
let rx = ($rx_clk0_rise + $rx_c1_fall + $rx_clk0_fall + $rx_c1_rise)/2
let tap = own + n*n/1024*(bias + $pump) + rx

* The tone's phase error is a mean of its taps' errors weighted by the sine's slope at each
* step, which peaks at tap 16 and is symmetric about it, so tap 16 stands for the tone.
let phase = 2*pi*$clock*sqrt(tap[16])
let vc_lock_v = $vlock
let loop_gain_used = $gain
let pulse_width_ps = $pulse_width*1e12
let delay_sensitivity = sensitivity
let window_ratio = ($window_rise + $window_fall)/2/($span/32)
let stage_current_ua = ($rise_current + $fall_current)/2*1e6
let stage_jitter_fs = sqrt(stage)*1e15
let line_jitter_fs = sqrt(own[31])*1e15
let bias_jitter_fs = sqrt(bias)*1e15
let clkrx_jitter_fs = sqrt(rx)*1e15
let pump_jitter_fs = sqrt($pump)*1e15
let total_jitter_fs = sqrt(vecmax(tap))*1e15
let tone_jitter_fs = sqrt(tap[16])*1e15
let jitter_snr_db = -20*log10(phase)
print vc_lock_v loop_gain_used pulse_width_ps delay_sensitivity window_ratio stage_current_ua
print stage_jitter_fs line_jitter_fs bias_jitter_fs clkrx_jitter_fs pump_jitter_fs
print total_jitter_fs tone_jitter_fs jitter_snr_db
.endc
.end
