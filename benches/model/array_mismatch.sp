Maksin yield input, stage and cell spread of one extracted array with its mismatch
.include signoff_header.spice
.include signoff_cells.spice

* 100 MHz clock through 50 ohm; vhold lifts it to vdd for the cell currents
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u
.param vcx=0.8
vvc vc 0 {vcx}
vclk clksource 0 pulse(0 {vdd} 0.4n 100p 100p 4.9n 10n)
vhold clkheld clksource 0
btemp celsius 0 v=temper
rclk clkheld clk 50

* every cell selected for the edges, one at a time for the currents
ven0 en0 0 {vdd}
ven1 en1 0 {vdd}
ven2 en2 0 {vdd}
ven3 en3 0 {vdd}
ven4 en4 0 {vdd}
ven5 en5 0 {vdd}
ven6 en6 0 {vdd}
ven7 en7 0 {vdd}
ven8 en8 0 {vdd}
ven9 en9 0 {vdd}
ven10 en10 0 {vdd}
ven11 en11 0 {vdd}
ven12 en12 0 {vdd}
ven13 en13 0 {vdd}
ven14 en14 0 {vdd}
ven15 en15 0 {vdd}
ven16 en16 0 {vdd}
ven17 en17 0 {vdd}
ven18 en18 0 {vdd}
ven19 en19 0 {vdd}
ven20 en20 0 {vdd}
ven21 en21 0 {vdd}
ven22 en22 0 {vdd}
ven23 en23 0 {vdd}
ven24 en24 0 {vdd}
ven25 en25 0 {vdd}
ven26 en26 0 {vdd}
ven27 en27 0 {vdd}
ven28 en28 0 {vdd}
ven29 en29 0 {vdd}
ven30 en30 0 {vdd}
ven31 en31 0 {vdd}
xclkrx vdd 0 clk clk0 clkrx
xarray vdd 0 clk0 vbn vbp vbias vcas en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 out outn ref fb tap_array
xvb vdd 0 vc iref vbn vbp 0 dump vcdl_bias
xcb vdd 0 iref vcas icp vbias cell_bias
vicp icp vdd 0
vout out 0 {vdd-0.27}
voutn outn 0 {vdd-0.27}
cvbn vbn 0 10f
cvbp vbp 0 10f
cref ref 0 15f
cfb fb 0 15f

.save v(vdd) v(celsius) i(vout) v(clk) v(xarray.tap0) v(xarray.tap1) v(xarray.tap2) v(xarray.tap3) v(xarray.tap4) v(xarray.tap5) v(xarray.tap6) v(xarray.tap7) v(xarray.tap8) v(xarray.tap9) v(xarray.tap10) v(xarray.tap11) v(xarray.tap12) v(xarray.tap13) v(xarray.tap14) v(xarray.tap15) v(xarray.tap16) v(xarray.tap17) v(xarray.tap18) v(xarray.tap19) v(xarray.tap20) v(xarray.tap21) v(xarray.tap22) v(xarray.tap23) v(xarray.tap24) v(xarray.tap25) v(xarray.tap26) v(xarray.tap27) v(xarray.tap28) v(xarray.tap29) v(xarray.tap30) v(xarray.tap31) v(xarray.tap32) v(xarray.xs0_on) v(xarray.xs0_onb) v(xarray.xs1_on) v(xarray.xs1_onb) v(xarray.xs2_on) v(xarray.xs2_onb) v(xarray.xs3_on) v(xarray.xs3_onb) v(xarray.xs4_on) v(xarray.xs4_onb) v(xarray.xs5_on) v(xarray.xs5_onb) v(xarray.xs6_on) v(xarray.xs6_onb) v(xarray.xs7_on) v(xarray.xs7_onb) v(xarray.xs8_on) v(xarray.xs8_onb) v(xarray.xs9_on) v(xarray.xs9_onb) v(xarray.xs10_on) v(xarray.xs10_onb) v(xarray.xs11_on) v(xarray.xs11_onb) v(xarray.xs12_on) v(xarray.xs12_onb) v(xarray.xs13_on) v(xarray.xs13_onb) v(xarray.xs14_on) v(xarray.xs14_onb) v(xarray.xs15_on) v(xarray.xs15_onb) v(xarray.xs16_on) v(xarray.xs16_onb) v(xarray.xs17_on) v(xarray.xs17_onb) v(xarray.xs18_on) v(xarray.xs18_onb) v(xarray.xs19_on) v(xarray.xs19_onb) v(xarray.xs20_on) v(xarray.xs20_onb) v(xarray.xs21_on) v(xarray.xs21_onb) v(xarray.xs22_on) v(xarray.xs22_onb) v(xarray.xs23_on) v(xarray.xs23_onb) v(xarray.xs24_on) v(xarray.xs24_onb) v(xarray.xs25_on) v(xarray.xs25_onb) v(xarray.xs26_on) v(xarray.xs26_onb) v(xarray.xs27_on) v(xarray.xs27_onb) v(xarray.xs28_on) v(xarray.xs28_onb) v(xarray.xs29_on) v(xarray.xs29_onb) v(xarray.xs30_on) v(xarray.xs30_onb) v(xarray.xs31_on) v(xarray.xs31_onb)
.control
set num_threads=1

* supply, temperature and threshold of this run
op
let supply = v(vdd)
let temperature = v(celsius)
let half = supply/2
set threshold = "$&half"
set vtop = "$&supply"

* First guess of vc for a span of 5 ns, and the line's relative speed per volt there, by
* supply and temperature. Both come from the yield runs' trims at the five corners, two
* samples each; a sample's own mismatch moves its vc by about 20 mV.
let guess = 0.8
let slope = 2.5
if abs(temperature - 27) < 1
  if abs(supply - 1.8) < 0.01
    let guess = 0.758
    let slope = 2.7
  end
end
if abs(temperature + 40) < 1
  if abs(supply - 1.62) < 0.01
    let guess = 0.938
    let slope = 1.85
  end
  if abs(supply - 1.98) < 0.01
    let guess = 0.760
    let slope = 3.9
  end
end
if abs(temperature - 125) < 1
  if abs(supply - 1.62) < 0.01
    let guess = 0.800
    let slope = 1.3
  end
  if abs(supply - 1.98) < 0.01
    let guess = 0.651
    let slope = 3.1
  end
end

* Search of vc for a span of 5 ns in the third cycle, to within 12.5 ps (0.25%). The first
* run at the guess stops after the third cycle and only steers the search; every later run is
* the four-cycle record, so the run that lands is kept as it is. vc is changed by alterparam
* and reset: a run after alter alone, on the loaded circuit, took up to 1.6 times as long.
set vnow = "$&guess"
set slope = "$&slope"
set trimmed = 0
foreach pass 1 2 3 4 5 6
  alterparam vcx = $vnow
  reset
  if $pass = 1
    tran 20p 30.4n 0 20p
  else
    tran 20p 40.4n 0 20p
  end
  let t0 = 0
  let t32 = 1
  meas tran t0 when v(xarray.tap0)=$threshold rise=3
  meas tran t32 when v(xarray.tap32)=$threshold rise=1 from=$&t0
  let span = t32 - t0
  if $pass > 1
    if abs(span - 5e-9) < 12.5e-12
      set trimmed = 1
      break
    end
  end

* next vc, on the guess's slope first and by secant on the line's speed after
  let speed = 1/span
  if $pass = 1
    let next = $vnow - (speed*5e-9 - 1)/$slope
  else
    let next = $vnow - (speed - 2e8)*($vnow - $vlast)/(speed - $slast)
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
if $trimmed = 0
  echo array_mismatch: no vc within 12.5 ps of a 5 ns span in six runs
  quit 1
end
let vc_trim_v = $vnow
let trim_span_error_pct = 100*(span - 5e-9)/5e-9
let trim_runs = $pass
print vc_trim_v trim_span_error_pct trim_runs
set wr_singlescale
set wr_vecnames
wrdata array_mismatch.dat v(clk) v(xarray.tap0) v(xarray.tap1) v(xarray.tap2) v(xarray.tap3) v(xarray.tap4) v(xarray.tap5) v(xarray.tap6) v(xarray.tap7) v(xarray.tap8) v(xarray.tap9) v(xarray.tap10) v(xarray.tap11) v(xarray.tap12) v(xarray.tap13) v(xarray.tap14) v(xarray.tap15) v(xarray.tap16) v(xarray.tap17) v(xarray.tap18) v(xarray.tap19) v(xarray.tap20) v(xarray.tap21) v(xarray.tap22) v(xarray.tap23) v(xarray.tap24) v(xarray.tap25) v(xarray.tap26) v(xarray.tap27) v(xarray.tap28) v(xarray.tap29) v(xarray.tap30) v(xarray.tap31) v(xarray.tap32) v(xarray.xs0_on) v(xarray.xs0_onb) v(xarray.xs1_on) v(xarray.xs1_onb) v(xarray.xs2_on) v(xarray.xs2_onb) v(xarray.xs3_on) v(xarray.xs3_onb) v(xarray.xs4_on) v(xarray.xs4_onb) v(xarray.xs5_on) v(xarray.xs5_onb) v(xarray.xs6_on) v(xarray.xs6_onb) v(xarray.xs7_on) v(xarray.xs7_onb) v(xarray.xs8_on) v(xarray.xs8_onb) v(xarray.xs9_on) v(xarray.xs9_onb) v(xarray.xs10_on) v(xarray.xs10_onb) v(xarray.xs11_on) v(xarray.xs11_onb) v(xarray.xs12_on) v(xarray.xs12_onb) v(xarray.xs13_on) v(xarray.xs13_onb) v(xarray.xs14_on) v(xarray.xs14_onb) v(xarray.xs15_on) v(xarray.xs15_onb) v(xarray.xs16_on) v(xarray.xs16_onb) v(xarray.xs17_on) v(xarray.xs17_onb) v(xarray.xs18_on) v(xarray.xs18_onb) v(xarray.xs19_on) v(xarray.xs19_onb) v(xarray.xs20_on) v(xarray.xs20_onb) v(xarray.xs21_on) v(xarray.xs21_onb) v(xarray.xs22_on) v(xarray.xs22_onb) v(xarray.xs23_on) v(xarray.xs23_onb) v(xarray.xs24_on) v(xarray.xs24_onb) v(xarray.xs25_on) v(xarray.xs25_onb) v(xarray.xs26_on) v(xarray.xs26_onb) v(xarray.xs27_on) v(xarray.xs27_onb) v(xarray.xs28_on) v(xarray.xs28_onb) v(xarray.xs29_on) v(xarray.xs29_onb) v(xarray.xs30_on) v(xarray.xs30_onb) v(xarray.xs31_on) v(xarray.xs31_onb)

* each cell alone, clock held high so that its tap keeps it on, at two levels of out
alter vhold dc = $vtop
let level = $vtop - 0.27
let upper = level + 0.05
set at_level = "$&level"
set at_upper = "$&upper"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter ven$k dc = 0
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter ven$k dc = $vtop
  alter vout dc = $at_level
  op
  let current = -i(vout)
  set weight = "$&current"
  alter vout dc = $at_upper
  op
  let current = -i(vout)
  alter ven$k dc = 0
  echo cell$k = $weight $&current
end
.endc
.end
