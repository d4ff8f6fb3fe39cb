Maksin cell pulses behind a few real slices of the line
.include ../cells/vcdl_stage.sp
.include ../cells/tap_shaper.sp
.include ../cells/tap_gate.sp
.include ../cells/current_cell.sp
.include ../cells/tap_buffer.sp
.include ../cells/tap_slice.sp

* 100 MHz clock through 50 ohm into the receiver, vc trimmed for T/64 a stage
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u
.param vcx=0.8
vvc vc 0 {vcx}
btemp celsius 0 v=temper
vclk clksource 0 pulse(0 {vdd} 0.4n 100p 100p 4.9n 10n)
rclk clksource clk 50
xclkrx vdd 0 clk clk0 clkrx
xvb vdd 0 vc iref vbn vbp 0 dump vcdl_bias
xcb vdd 0 iref vcas icp vbias cell_bias
vicp vdd icp 0
xrefl vdd 0 vbias cell_reference
xrefr vdd 0 vbias cell_reference

* Ten slices between two dummies; cells 0 to 7 selected, 8 and 9 not, each into its own
* source at the output's mean level, so that its charge can be read alone
xdummy0 vdd 0 clk0 d0 vbn vbp vcdl_stage
xs0 vdd 0 d0 tap0 vbn vbp vbias vcas vdd o0 outn b0 tap_slice_detector
xs1 vdd 0 tap0 tap1 vbn vbp vbias vcas vdd o1 outn tap_slice_odd
xs2 vdd 0 tap1 tap2 vbn vbp vbias vcas vdd o2 outn tap_slice_even
xs3 vdd 0 tap2 tap3 vbn vbp vbias vcas vdd o3 outn tap_slice_odd
xs4 vdd 0 tap3 tap4 vbn vbp vbias vcas vdd o4 outn tap_slice_even
xs5 vdd 0 tap4 tap5 vbn vbp vbias vcas vdd o5 outn tap_slice_odd
xs6 vdd 0 tap5 tap6 vbn vbp vbias vcas vdd o6 outn tap_slice_even
xs7 vdd 0 tap6 tap7 vbn vbp vbias vcas vdd o7 outn tap_slice_odd
xs8 vdd 0 tap7 tap8 vbn vbp vbias vcas 0 o8 outn tap_slice_even
xs9 vdd 0 tap8 tap9 vbn vbp vbias vcas 0 o9 outn tap_slice_odd
xdummy10 vdd 0 tap9 d10 vbn vbp vcdl_stage
vo0 o0 0 {vdd-0.27}
vo1 o1 0 {vdd-0.27}
vo2 o2 0 {vdd-0.27}
vo3 o3 0 {vdd-0.27}
vo4 o4 0 {vdd-0.27}
vo5 o5 0 {vdd-0.27}
vo6 o6 0 {vdd-0.27}
vo7 o7 0 {vdd-0.27}
vo8 o8 0 {vdd-0.27}
vo9 o9 0 {vdd-0.27}
vouts outn 0 {vdd-0.27}

* Wire loads of slice 16 of the extracted array, on the tap and the gate's timed nodes;
* without them the schematic line can't be slowed to T/64 a stage at tt
ct0 tap0 0 4.8f
c0tapb xs0.xgate.tapb 0 1.3f
c0tapd xs0.xgate.tapd 0 3.0f
c0a xs0.xgate.xshape.a 0 1.4f
c0b xs0.xgate.xshape.b 0 1.6f
c0on xs0.on 0 3.0f
c0onb xs0.onb 0 3.2f
ct1 tap1 0 4.8f
c1tapb xs1.xgate.tapb 0 1.3f
c1tapd xs1.xgate.tapd 0 3.0f
c1a xs1.xgate.xshape.a 0 1.4f
c1b xs1.xgate.xshape.b 0 1.6f
c1on xs1.on 0 3.0f
c1onb xs1.onb 0 3.2f
ct2 tap2 0 4.8f
c2tapb xs2.xgate.tapb 0 1.3f
c2tapd xs2.xgate.tapd 0 3.0f
c2a xs2.xgate.xshape.a 0 1.4f
c2b xs2.xgate.xshape.b 0 1.6f
c2on xs2.on 0 3.0f
c2onb xs2.onb 0 3.2f
ct3 tap3 0 4.8f
c3tapb xs3.xgate.tapb 0 1.3f
c3tapd xs3.xgate.tapd 0 3.0f
c3a xs3.xgate.xshape.a 0 1.4f
c3b xs3.xgate.xshape.b 0 1.6f
c3on xs3.on 0 3.0f
c3onb xs3.onb 0 3.2f
ct4 tap4 0 4.8f
c4tapb xs4.xgate.tapb 0 1.3f
c4tapd xs4.xgate.tapd 0 3.0f
c4a xs4.xgate.xshape.a 0 1.4f
c4b xs4.xgate.xshape.b 0 1.6f
c4on xs4.on 0 3.0f
c4onb xs4.onb 0 3.2f
ct5 tap5 0 4.8f
c5tapb xs5.xgate.tapb 0 1.3f
c5tapd xs5.xgate.tapd 0 3.0f
c5a xs5.xgate.xshape.a 0 1.4f
c5b xs5.xgate.xshape.b 0 1.6f
c5on xs5.on 0 3.0f
c5onb xs5.onb 0 3.2f
ct6 tap6 0 4.8f
c6tapb xs6.xgate.tapb 0 1.3f
c6tapd xs6.xgate.tapd 0 3.0f
c6a xs6.xgate.xshape.a 0 1.4f
c6b xs6.xgate.xshape.b 0 1.6f
c6on xs6.on 0 3.0f
c6onb xs6.onb 0 3.2f
ct7 tap7 0 4.8f
c7tapb xs7.xgate.tapb 0 1.3f
c7tapd xs7.xgate.tapd 0 3.0f
c7a xs7.xgate.xshape.a 0 1.4f
c7b xs7.xgate.xshape.b 0 1.6f
c7on xs7.on 0 3.0f
c7onb xs7.onb 0 3.2f
ct8 tap8 0 4.8f
c8tapb xs8.xgate.tapb 0 1.3f
c8tapd xs8.xgate.tapd 0 3.0f
c8a xs8.xgate.xshape.a 0 1.4f
c8b xs8.xgate.xshape.b 0 1.6f
c8on xs8.on 0 3.0f
c8onb xs8.onb 0 3.2f
ct9 tap9 0 4.8f
c9tapb xs9.xgate.tapb 0 1.3f
c9tapd xs9.xgate.tapd 0 3.0f
c9a xs9.xgate.xshape.a 0 1.4f
c9b xs9.xgate.xshape.b 0 1.6f
c9on xs9.on 0 3.0f
c9onb xs9.onb 0 3.2f

.control
set num_threads=1

* supply, temperature and threshold of this run
op
let supply = v(vdd)
let temperature = v(celsius)
let half = supply/2
set threshold = "$&half"
set vtop = "$&supply"

* vc for 8 stages in T/8 (tap 0 to tap 8, both rising) by supply and temperature, from
* this bench's trims at the five corners
let guess = 0.8
if abs(temperature - 27) < 1
  if abs(supply - 1.8) < 0.01
    let guess = 0.734994
  end
end
if abs(temperature + 40) < 1
  if abs(supply - 1.62) < 0.01
    let guess = 0.879345
  end
  if abs(supply - 1.98) < 0.01
    let guess = 0.730678
  end
end
if abs(temperature - 125) < 1
  if abs(supply - 1.62) < 0.01
    let guess = 0.769683
  end
  if abs(supply - 1.98) < 0.01
    let guess = 0.647584
  end
end

* Search of vc to within 0.05 ps of 1.25 ns, on the line's speed, from the guess by a typical
* slope of 2.7/V in relative speed and by secant after. Every run is the settled run, whose
* judged period starts at 20 ns just before a clock edge, so the run that lands is kept.
set vnow = "$&guess"
set trimmed = 0
foreach pass 1 2 3 4 5 6
  alterparam vcx = $vnow
  reset
  tran 5p 44n 0 5p
  let t0 = 0
  let t8 = 1
  meas tran t0 when v(tap0)=$threshold rise=3
  meas tran t8 when v(tap8)=$threshold rise=3
  if abs(t8 - t0 - 1.25e-9) < 0.05e-12
    set trimmed = 1
    break
  end
  let speed = 1/(t8 - t0)
  if $pass = 1
    let next = $vnow - (speed*1.25e-9 - 1)/2.7
  else
    let next = $vnow - (speed - 8e8)*($vnow - $vlast)/(speed - $slast)
  end
  if next < 0.3
    let next = 0.3
  end
  if next > $vtop
    let next = $vtop
  end
  set vlast = $vnow
  set slast = "$&speed"
  set vnow = "$&next"
end
let trim_error_pct = ((t8 - t0)/1.25e-9 - 1)*100
let failed = 0
if $trimmed = 0
  echo "pulse: no vc within 0.05 ps of 1.25 ns in six runs"
  let failed = 1
end
let start = 20e-9
let period = 10e-9

* receiver's share: clk0 high less T/2
let cr = -1
let cf = -1
meas tran cr when v(clk0)=$threshold rise=1 from=$&start
meas tran cf when v(clk0)=$threshold fall=1 from=$&cr
if cr < 0 | cf < 0
  let failed = 1
end
let receiver_share_ps = (cf - cr - period/2)*1e12

* Cells 1 to 6. Each pulse is its charge into its output over one period, over its full
* current. The gate's share is the pulse less the tap's high time (even) or low time (odd)
* read behind the gate's own first inverter, at tapb; the first inverter's threshold moves
* about 100 mV over the corners, which goes in the threshold term instead.
let worst_even = 0
let worst_odd = 0
let total_even = 0
let total_odd = 0
let line_even = 0
let line_odd = 0
let threshold_even = 0
let threshold_odd = 0
foreach k 1 2 3 4 5 6
  let tr = -1
  let tf = -1
  let tr2 = -1
  let bf = -1
  let br = -1
  let bf2 = -1
  meas tran tr when v(tap$k)=$threshold rise=1 from=$&start
  meas tran tf when v(tap$k)=$threshold fall=1 from=$&tr
  meas tran tr2 when v(tap$k)=$threshold rise=1 from=$&tf
  meas tran bf when v(xs{$k}.xgate.tapb)=$threshold fall=1 from=$&tr
  meas tran br when v(xs{$k}.xgate.tapb)=$threshold rise=1 from=$&tf
  meas tran bf2 when v(xs{$k}.xgate.tapb)=$threshold fall=1 from=$&tr2
  if tr < 0 | tf < 0 | tr2 < 0 | bf < 0 | br < 0 | bf2 < 0
    let failed = 1
  end
  let stop = start + period
  let charge = 1
  meas tran charge integ i(vo$k) from=$&start to=$&stop
  if charge = 1
    let failed = 1
  end
  if $k % 2 = 0
    let tap_time = tf - tr
    let behind = br - bf
    let on_middle = tr + period/4
  else
    let tap_time = tr2 - tf
    let behind = bf2 - br
    let on_middle = tf + period/4
  end
  let full = 0
  meas tran full find i(vo$k) at=$&on_middle
  if full = 0
    let failed = 1
    let full = 1
  end
  let width = charge/full
  let share = (width - behind)*1e12
  let total = (width - period/2)*1e12
  let line = (tap_time - (cf - cr))*1e12
  let threshold_term = (behind - tap_time)*1e12
  if $k % 2 = 0
    if abs(share) > abs(worst_even)
      let worst_even = share
    end
    if abs(total) > abs(total_even)
      let total_even = total
    end
    if abs(line) > abs(line_even)
      let line_even = line
    end
    if abs(threshold_term) > abs(threshold_even)
      let threshold_even = threshold_term
    end
  else
    if abs(share) > abs(worst_odd)
      let worst_odd = share
    end
    if abs(total) > abs(total_odd)
      let total_odd = total
    end
    if abs(line) > abs(line_odd)
      let line_odd = line
    end
    if abs(threshold_term) > abs(threshold_odd)
      let threshold_odd = threshold_term
    end
  end
end

* unselected cells 8 and 9: charge into their outputs over half a period about each edge
let worst_charge = 0
foreach k 8 9
  let tr = -1
  let tf = -1
  meas tran tr when v(tap$k)=$threshold rise=1 from=$&start
  meas tran tf when v(tap$k)=$threshold fall=1 from=$&tr
  if tr < 0 | tf < 0
    let failed = 1
  end
  let rise_from = tr - period/4
  let rise_to = tr + period/4
  let fall_from = tf - period/4
  let fall_to = tf + period/4
  let charge_rise = 1
  let charge_fall = 1
  meas tran charge_rise integ i(vo$k) from=$&rise_from to=$&rise_to
  meas tran charge_fall integ i(vo$k) from=$&fall_from to=$&fall_to
  if charge_rise = 1 | charge_fall = 1
    let failed = 1
  end
  if abs(charge_rise) > abs(worst_charge)
    let worst_charge = charge_rise
  end
  if abs(charge_fall) > abs(worst_charge)
    let worst_charge = charge_fall
  end
end

* a missed crossing prints nothing, so the rows fail
if failed = 0
  let pulse_even_ps = worst_even
  let pulse_odd_ps = worst_odd
  let unselected_charge_fc = abs(worst_charge)*1e15
  let pulse_total_even_ps = total_even
  let pulse_total_odd_ps = total_odd
  let line_even_ps = line_even
  let line_odd_ps = line_odd
  let threshold_even_ps = threshold_even
  let threshold_odd_ps = threshold_odd
  let vc_trim_v = $vnow
  let trim_runs = $pass
  print pulse_even_ps pulse_odd_ps unselected_charge_fc pulse_total_even_ps pulse_total_odd_ps receiver_share_ps line_even_ps line_odd_ps threshold_even_ps threshold_odd_ps trim_error_pct vc_trim_v trim_runs
else
  echo "pulse: a crossing was not found"
end
.endc
.end
