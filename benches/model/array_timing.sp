Maksin model input, tap and cell edges of the extracted array at its trimmed vc
.include signoff_header.spice
.include signoff_cells.spice

* 100 MHz clock through 50 ohm
.param vcx=1.0
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u
vvc vc 0 {vcx}
vclk clksource 0 pulse(0 {vdd} 0.4n 100p 100p 4.9n 10n)
rclk clksource clk 50

* mask 0x0B77DDA0, out held at its mean level so that only the edges are read
xclkrx vdd 0 clk clk0 clkrx
xarray vdd 0 clk0 vbn vbp iref vcas 0 0 0 0 0 vdd 0 vdd vdd 0 vdd vdd vdd 0 vdd vdd vdd vdd vdd 0 vdd vdd vdd 0 vdd vdd 0 vdd 0 0 0 0 0 out ref fb tap_array
xvb vdd 0 vc iref vbn vbp 0 vcdl_bias
xcb vdd 0 iref vcas icp cell_bias
vicp icp vdd 0
vout out 0 {vdd-0.27}
cvbn vbn 0 10f
cvbp vbp 0 10f
cref ref 0 15f
cfb fb 0 15f

.save v(vdd) v(clk) v(xarray.tap0) v(xarray.tap1) v(xarray.tap2) v(xarray.tap3) v(xarray.tap4) v(xarray.tap5) v(xarray.tap6) v(xarray.tap7) v(xarray.tap8) v(xarray.tap9) v(xarray.tap10) v(xarray.tap11) v(xarray.tap12) v(xarray.tap13) v(xarray.tap14) v(xarray.tap15) v(xarray.tap16) v(xarray.tap17) v(xarray.tap18) v(xarray.tap19) v(xarray.tap20) v(xarray.tap21) v(xarray.tap22) v(xarray.tap23) v(xarray.tap24) v(xarray.tap25) v(xarray.tap26) v(xarray.tap27) v(xarray.tap28) v(xarray.tap29) v(xarray.tap30) v(xarray.tap31) v(xarray.tap32) v(xarray.xs0_on) v(xarray.xs0_onb) v(xarray.xs1_on) v(xarray.xs1_onb) v(xarray.xs2_on) v(xarray.xs2_onb) v(xarray.xs3_on) v(xarray.xs3_onb) v(xarray.xs4_on) v(xarray.xs4_onb) v(xarray.xs5_on) v(xarray.xs5_onb) v(xarray.xs6_on) v(xarray.xs6_onb) v(xarray.xs7_on) v(xarray.xs7_onb) v(xarray.xs8_on) v(xarray.xs8_onb) v(xarray.xs9_on) v(xarray.xs9_onb) v(xarray.xs10_on) v(xarray.xs10_onb) v(xarray.xs11_on) v(xarray.xs11_onb) v(xarray.xs12_on) v(xarray.xs12_onb) v(xarray.xs13_on) v(xarray.xs13_onb) v(xarray.xs14_on) v(xarray.xs14_onb) v(xarray.xs15_on) v(xarray.xs15_onb) v(xarray.xs16_on) v(xarray.xs16_onb) v(xarray.xs17_on) v(xarray.xs17_onb) v(xarray.xs18_on) v(xarray.xs18_onb) v(xarray.xs19_on) v(xarray.xs19_onb) v(xarray.xs20_on) v(xarray.xs20_onb) v(xarray.xs21_on) v(xarray.xs21_onb) v(xarray.xs22_on) v(xarray.xs22_onb) v(xarray.xs23_on) v(xarray.xs23_onb) v(xarray.xs24_on) v(xarray.xs24_onb) v(xarray.xs25_on) v(xarray.xs25_onb) v(xarray.xs26_on) v(xarray.xs26_onb) v(xarray.xs27_on) v(xarray.xs27_onb) v(xarray.xs28_on) v(xarray.xs28_onb) v(xarray.xs29_on) v(xarray.xs29_onb) v(xarray.xs30_on) v(xarray.xs30_onb) v(xarray.xs31_on) v(xarray.xs31_onb)
.tran 20p 30.4n 0 20p
.control
set num_threads=1

* secant search of vc for a span of 5 ns in the third cycle, on the line's speed (1/span)
set va = 1.0
set vb = 0.8
alterparam vcx = $va
reset
run
meas tran supply find v(vdd) at=1n
let half = supply/2
set threshold = "$&half"
set vtop = "$&supply"
meas tran t0 when v(xarray.tap0)=$threshold rise=3
meas tran t32 when v(xarray.tap32)=$threshold rise=1 from=$&t0
let speed = 1/(t32 - t0)
set sa = "$&speed"
foreach pass 1 2 3
  alterparam vcx = $vb
  reset
  run
  meas tran t0 when v(xarray.tap0)=$threshold rise=3
  meas tran t32 when v(xarray.tap32)=$threshold rise=1 from=$&t0
  let speed = 1/(t32 - t0)
  set sb = "$&speed"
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

* four cycles at the trim, the last two of which are read
alterparam vcx = $vb
reset
tran 20p 40.4n 0 20p
let vc_trim_v = $vb
print vc_trim_v
set wr_singlescale
set wr_vecnames
wrdata array_timing.dat v(clk) v(xarray.tap0) v(xarray.tap1) v(xarray.tap2) v(xarray.tap3) v(xarray.tap4) v(xarray.tap5) v(xarray.tap6) v(xarray.tap7) v(xarray.tap8) v(xarray.tap9) v(xarray.tap10) v(xarray.tap11) v(xarray.tap12) v(xarray.tap13) v(xarray.tap14) v(xarray.tap15) v(xarray.tap16) v(xarray.tap17) v(xarray.tap18) v(xarray.tap19) v(xarray.tap20) v(xarray.tap21) v(xarray.tap22) v(xarray.tap23) v(xarray.tap24) v(xarray.tap25) v(xarray.tap26) v(xarray.tap27) v(xarray.tap28) v(xarray.tap29) v(xarray.tap30) v(xarray.tap31) v(xarray.tap32) v(xarray.xs0_on) v(xarray.xs0_onb) v(xarray.xs1_on) v(xarray.xs1_onb) v(xarray.xs2_on) v(xarray.xs2_onb) v(xarray.xs3_on) v(xarray.xs3_onb) v(xarray.xs4_on) v(xarray.xs4_onb) v(xarray.xs5_on) v(xarray.xs5_onb) v(xarray.xs6_on) v(xarray.xs6_onb) v(xarray.xs7_on) v(xarray.xs7_onb) v(xarray.xs8_on) v(xarray.xs8_onb) v(xarray.xs9_on) v(xarray.xs9_onb) v(xarray.xs10_on) v(xarray.xs10_onb) v(xarray.xs11_on) v(xarray.xs11_onb) v(xarray.xs12_on) v(xarray.xs12_onb) v(xarray.xs13_on) v(xarray.xs13_onb) v(xarray.xs14_on) v(xarray.xs14_onb) v(xarray.xs15_on) v(xarray.xs15_onb) v(xarray.xs16_on) v(xarray.xs16_onb) v(xarray.xs17_on) v(xarray.xs17_onb) v(xarray.xs18_on) v(xarray.xs18_onb) v(xarray.xs19_on) v(xarray.xs19_onb) v(xarray.xs20_on) v(xarray.xs20_onb) v(xarray.xs21_on) v(xarray.xs21_onb) v(xarray.xs22_on) v(xarray.xs22_onb) v(xarray.xs23_on) v(xarray.xs23_onb) v(xarray.xs24_on) v(xarray.xs24_onb) v(xarray.xs25_on) v(xarray.xs25_onb) v(xarray.xs26_on) v(xarray.xs26_onb) v(xarray.xs27_on) v(xarray.xs27_onb) v(xarray.xs28_on) v(xarray.xs28_onb) v(xarray.xs29_on) v(xarray.xs29_onb) v(xarray.xs30_on) v(xarray.xs30_onb) v(xarray.xs31_on) v(xarray.xs31_onb)
.endc
.end
