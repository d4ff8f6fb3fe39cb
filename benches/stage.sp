Maksin delay stage against its neighbours on a short line
.include ../cells/vcdl_stage.sp
.include ../cells/tap_shaper.sp
.include ../cells/tap_gate.sp
.include ../cells/current_cell.sp
.include ../cells/tap_buffer.sp
.include ../cells/tap_slice.sp

* 100 MHz clock through 50 ohm into the receiver; vc is set in the control block
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u
.param vcx=0.8
vvc vc 0 {vcx}
vclk clksource 0 pulse(0 {vdd} 0.4n 100p 100p 4.9n 10n)
rclk clksource clk 50
xclkrx vdd 0 clk clk0 clkrx
xvb vdd 0 vc iref vbn vbp 0 dump vcdl_bias
xcb vdd 0 iref vcas icp vbias cell_bias
vicp vdd icp 0
xrefl vdd 0 vbias cell_reference
xrefr vdd 0 vbias cell_reference
btemp celsius 0 v=temper

* Eight slices between two dummies, every cell selected. Without mismatch this line reaches
* T/64 a stage at 19 to 54 mV less vc than the extracted array at the locked corners (22 mV at
* tt and 1.62 V, 6 mV on ff_hot). Most of that is the coupling of each tap to the nodes that
* switch against it (its neighbours and the first inverters of its gate and buffer), which
* these loads put to ground: with those couplings added the gap at tt and 1.62 V fell to
* 7 mV. A stage's rise and fall scaled to T/64 agree with the array's within 2 ps, except on
* ff_cold, where the rise is 5 ps longer and the fall 7 ps shorter here. Over 30 samples at tt
* and 1.62 V the spreads read 2.01% rise and 3.29% fall, against 2.02% and 3.46% on the array,
* which is within the scatter of 30 samples.
xdummy0 vdd 0 clk0 d0 vbn vbp vcdl_stage
xs0 vdd 0 d0 tap0 vbn vbp vbias vcas vdd out outn b0 tap_slice_detector
xs1 vdd 0 tap0 tap1 vbn vbp vbias vcas vdd out outn tap_slice_odd
xs2 vdd 0 tap1 tap2 vbn vbp vbias vcas vdd out outn tap_slice_even
xs3 vdd 0 tap2 tap3 vbn vbp vbias vcas vdd out outn tap_slice_odd
xs4 vdd 0 tap3 tap4 vbn vbp vbias vcas vdd out outn tap_slice_even
xs5 vdd 0 tap4 tap5 vbn vbp vbias vcas vdd out outn tap_slice_odd
xs6 vdd 0 tap5 tap6 vbn vbp vbias vcas vdd out outn tap_slice_even
xs7 vdd 0 tap6 tap7 vbn vbp vbias vcas vdd out outn tap_slice_odd
xdummy8 vdd 0 tap7 d8 vbn vbp vcdl_stage
vout out 0 {vdd-0.27}
voutn outn 0 {vdd-0.27}

* wire loads of slice 16 of the extracted array, as in the pulse bench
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

.save v(vdd) v(celsius) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)
.control
set num_threads=1

* supply, temperature and threshold of this run
op
let supply = v(vdd)
let temperature = v(celsius)
let half = supply/2
set threshold = "$&half"
set vtop = "$&supply"

* vc for T/64 a stage on this line without mismatch, at the locked corners and at tt and 1.62 V
let vc = 0.8
if abs(temperature - 27) < 1
  if abs(supply - 1.62) < 0.01
    let vc = 0.76350
  end
  if abs(supply - 1.8) < 0.01
    let vc = 0.73345
  end
end
if abs(temperature + 40) < 1
  if abs(supply - 1.62) < 0.01
    let vc = 0.87763
  end
  if abs(supply - 1.98) < 0.01
    let vc = 0.72967
  end
end
if abs(temperature - 125) < 1
  if abs(supply - 1.62) < 0.01
    let vc = 0.76777
  end
  if abs(supply - 1.98) < 0.01
    let vc = 0.64539
  end
end
set vnow = "$&vc"

* The line runs at the table's vc whenever it lands within 25% of T/64 a stage, because the
* stages are judged against each other. The bias mirrors' mismatch alone moved it by 5.3% rms
* (at most 12%) over 30 samples at tt and 1.62 V. Farther off (a pair that the table lacks, or
* another process at one of its pairs, as at the crossings of the ranges) the line is trimmed
* to within 0.1% by secant steps on its speed.
set trimmed = 0
foreach pass 1 2 3 4 5 6 7
  alterparam vcx = $vnow
  reset
  tran 10p 20n 0 10p

* first edges of every tap in the second cycle; a stage's delay runs from its input's
* opposite edge, which falls in the same wave
  let rises = vector(8)
  let falls = vector(8)
  let missed = 0
  foreach k 0 1 2 3 4 5 6 7
    let rise_at = -1
    let fall_at = -1
    meas tran rise_at when v(tap$k)=$threshold rise=1 from=10n
    meas tran fall_at when v(tap$k)=$threshold fall=1 from=10n
    if rise_at < 0 | fall_at < 0
      let missed = 1
    end
    let rises[$k] = rise_at
    let falls[$k] = fall_at
  end
  if missed = 1
    break
  end
  let rise_delays = rises[1,7] - falls[0,6]
  let fall_delays = falls[1,7] - rises[0,6]
  let line = (mean(rise_delays) + mean(fall_delays))/2
  let line_error = line/156.25e-12 - 1
  if $pass = 1
    if abs(line_error) < 0.25
      set trimmed = 1
      break
    end
  else
    if abs(line_error) < 0.001
      set trimmed = 1
      break
    end
  end

* next vc, on a typical slope of 2.7/V in the line's relative speed for the first step
  let speed = 1/line
  set snow = "$&speed"
  if $pass = 1
    let next = $vnow + (1 - 156.25e-12*speed)/2.7
  else
    let next = $vnow + (6.4e9 - speed)*($vnow - $vlast)/(speed - $slast)
  end
  if next < 0.3
    let next = 0.3
  end
  if next > $vtop
    let next = $vtop
  end
  set vlast = $vnow
  set slast = $snow
  set vnow = "$&next"
end

* Stage 4 against the mean of stages 1 to 7 less itself. Stage 0 is left out, because its
* input comes from the bare dummy. The difference of one stage from the mean of six others
* holds 7/6 of its own variance, hence the sqrt(6/7), and it is given about T/64 (156.25 ps),
* the mean stage delay at lock, so that sigma/mean reads the stage's own relative spread.
if $trimmed = 1
  let rise_others = (mean(rise_delays)*7 - rise_delays[3])/6
  let fall_others = (mean(fall_delays)*7 - fall_delays[3])/6
  let rise_delay_ps = 156.25*(1 + (rise_delays[3]/rise_others - 1)*sqrt(6/7))
  let fall_delay_ps = 156.25*(1 + (fall_delays[3]/fall_others - 1)*sqrt(6/7))
  let scale = 156.25e-12/line
  let locked_rise_ps = rise_delays[3]*scale*1e12
  let locked_fall_ps = fall_delays[3]*scale*1e12
  let line_stage_ps = line*1e12
  let line_error_pct = line_error*100
  let vc_v = $vnow
  print rise_delay_ps fall_delay_ps locked_rise_ps locked_fall_ps line_stage_ps line_error_pct vc_v
else
  echo "stage: no edges, or no vc within 0.1% of T/64 a stage"
end
.endc
.end
