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

* mask 0x0B77DDA0, out and outn held at their mean level so that only the edges are read
xclkrx vdd 0 clk clk0 clkrx
xarray vdd 0 clk0 vbn vbp vbias vcas 0 0 0 0 0 vdd 0 vdd vdd 0 vdd vdd vdd 0 vdd vdd vdd vdd vdd 0 vdd vdd vdd 0 vdd vdd 0 vdd 0 0 0 0 out outn ref fb tap_array
xvb vdd 0 vc iref vbn vbp 0 dump vcdl_bias
xcb vdd 0 iref vcas icp vbias cell_bias
vicp icp vdd 0
vout out 0 {vdd-0.27}
voutn outn 0 {vdd-0.27}
cvbn vbn 0 10f
cvbp vbp 0 10f
cref ref 0 15f
cfb fb 0 15f

.save v(vdd) v(clk) v(xarray.tap0) v(xarray.tap1) v(xarray.tap2) v(xarray.tap3) v(xarray.tap4) v(xarray.tap5) v(xarray.tap6) v(xarray.tap7) v(xarray.tap8) v(xarray.tap9) v(xarray.tap10) v(xarray.tap11) v(xarray.tap12) v(xarray.tap13) v(xarray.tap14) v(xarray.tap15) v(xarray.tap16) v(xarray.tap17) v(xarray.tap18) v(xarray.tap19) v(xarray.tap20) v(xarray.tap21) v(xarray.tap22) v(xarray.tap23) v(xarray.tap24) v(xarray.tap25) v(xarray.tap26) v(xarray.tap27) v(xarray.tap28) v(xarray.tap29) v(xarray.tap30) v(xarray.tap31) v(xarray.tap32) v(xarray.xs5_on) v(xarray.xs5_onb) v(xarray.xs7_on) v(xarray.xs7_onb) v(xarray.xs8_on) v(xarray.xs8_onb) v(xarray.xs10_on) v(xarray.xs10_onb) v(xarray.xs11_on) v(xarray.xs11_onb) v(xarray.xs12_on) v(xarray.xs12_onb) v(xarray.xs14_on) v(xarray.xs14_onb) v(xarray.xs15_on) v(xarray.xs15_onb) v(xarray.xs16_on) v(xarray.xs16_onb) v(xarray.xs17_on) v(xarray.xs17_onb) v(xarray.xs18_on) v(xarray.xs18_onb) v(xarray.xs20_on) v(xarray.xs20_onb) v(xarray.xs21_on) v(xarray.xs21_onb) v(xarray.xs22_on) v(xarray.xs22_onb) v(xarray.xs24_on) v(xarray.xs24_onb) v(xarray.xs25_on) v(xarray.xs25_onb) v(xarray.xs27_on) v(xarray.xs27_onb)
.control
set num_threads=1

* Search of vc for a span of 5 ns in the third cycle, on the line's speed (1/span), to within
* 25 ps: the tap times are scaled to T/2, so 0.5% of it is close enough. After the first,
* every run is the four-cycle record, so the run that lands is kept as it is. The second point
* is a step from the first on a typical slope of 0.5 GHz/V, which puts it near lock (0.6 GHz/V
* on the schematic at tt, less on the extracted line). Once lock is bracketed, the steps are
* regula falsi with the Illinois halving: near the floor current the speed hardly moves with
* vc, and a plain secant step overshot there by hundreds of mV. A span that stays short and
* moves less than 5 ps from the last run means the line is at its floor, where vc no longer
* acts; that run is kept and its error printed.
set vnow = 0.8
set vlow = 0
set vhigh = 0
set moved = 0
set trimmed = 0
foreach pass 1 2 3 4 5 6 7
  alterparam vcx = $vnow
  reset
  if $pass = 1
    tran 20p 30.4n 0 20p
  else
    tran 20p 40.4n 0 20p
  end
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  set threshold = "$&half"
  set vtop = "$&supply"
  let t0 = 0
  let t32 = 1
  meas tran t0 when v(xarray.tap0)=$threshold rise=3
  meas tran t32 when v(xarray.tap32)=$threshold rise=1 from=$&t0
  let span = t32 - t0
  if $pass > 1
    if abs(span - 5e-9) < 25e-12
      set trimmed = 1
      break
    end
    if span < 5e-9
      if abs(span - $spanlast) < 5e-12
        set trimmed = 1
        break
      end
    end
  end
  let residual = 1/span - 2e8

* bracket, the residual of its far end halved when the same end moves twice
  set rnow = "$&residual"
  if residual < 0
    if $moved = 1
      if $vhigh > 0
        let halved = $rhigh/2
        set rhigh = "$&halved"
      end
    end
    set vlow = $vnow
    set rlow = $rnow
    set moved = 1
  else
    if $moved = 2
      if $vlow > 0
        let halved = $rlow/2
        set rlow = "$&halved"
      end
    end
    set vhigh = $vnow
    set rhigh = $rnow
    set moved = 2
  end

* next vc
  if $pass = 1
    let next = $vnow - residual/5e8
  else
    let next = $vnow - residual*($vnow - $vlast)/(residual - $rlast)
  end
  if $vlow > 0
    if $vhigh > 0
      let next = $vlow - $rlow*($vhigh - $vlow)/($rhigh - $rlow)
    end
  end
  if next < 0.3
    let next = 0.3
  end
  if next > $vtop
    let next = $vtop
  end
  set vlast = $vnow
  set rlast = $rnow
  set spanlast = "$&span"
  set vnow = "$&next"
end
if $trimmed = 0
  echo array_timing: no vc within 25 ps of a 5 ns span in seven runs
  quit 1
end

* the run at the trim is the record, of which the last two whole cycles are read
let vc_trim_v = $vnow
let trim_span_error_pct = 100*(span - 5e-9)/5e-9
print vc_trim_v trim_span_error_pct
set wr_singlescale
set wr_vecnames
wrdata array_timing.dat v(clk) v(xarray.tap0) v(xarray.tap1) v(xarray.tap2) v(xarray.tap3) v(xarray.tap4) v(xarray.tap5) v(xarray.tap6) v(xarray.tap7) v(xarray.tap8) v(xarray.tap9) v(xarray.tap10) v(xarray.tap11) v(xarray.tap12) v(xarray.tap13) v(xarray.tap14) v(xarray.tap15) v(xarray.tap16) v(xarray.tap17) v(xarray.tap18) v(xarray.tap19) v(xarray.tap20) v(xarray.tap21) v(xarray.tap22) v(xarray.tap23) v(xarray.tap24) v(xarray.tap25) v(xarray.tap26) v(xarray.tap27) v(xarray.tap28) v(xarray.tap29) v(xarray.tap30) v(xarray.tap31) v(xarray.tap32) v(xarray.xs5_on) v(xarray.xs5_onb) v(xarray.xs7_on) v(xarray.xs7_onb) v(xarray.xs8_on) v(xarray.xs8_onb) v(xarray.xs10_on) v(xarray.xs10_onb) v(xarray.xs11_on) v(xarray.xs11_onb) v(xarray.xs12_on) v(xarray.xs12_onb) v(xarray.xs14_on) v(xarray.xs14_onb) v(xarray.xs15_on) v(xarray.xs15_onb) v(xarray.xs16_on) v(xarray.xs16_onb) v(xarray.xs17_on) v(xarray.xs17_onb) v(xarray.xs18_on) v(xarray.xs18_onb) v(xarray.xs20_on) v(xarray.xs20_onb) v(xarray.xs21_on) v(xarray.xs21_onb) v(xarray.xs22_on) v(xarray.xs22_onb) v(xarray.xs24_on) v(xarray.xs24_onb) v(xarray.xs25_on) v(xarray.xs25_onb) v(xarray.xs27_on) v(xarray.xs27_onb)
.endc
.end
