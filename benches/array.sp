Maksin tap array alone, its line trimmed to a span of T/2
.include ../cells/clkrx.sp
.include ../cells/vcdl_bias.sp
.include ../cells/cell_bias.sp
.include ../cells/sum_load.sp

* 100 MHz clock through 50 ohm
.param vcx=1.0 trix=0 enx=1
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u
vvc vc 0 {vcx}
vclk clksource 0 pulse(0 {vdd} 0.4n 100p 100p 4.9n 10n)
rclk clksource clk 50

* mask 0x0B77DDA0, selected cells summed into the load and the 1 pF receiver input; enx = 0
* turns the mask off, and tri selects the cells outside it
vsine sine 0 {enx*vdd}
xclkrx vdd 0 clk clk0 clkrx
xarray vdd 0 clk0 vbn vbp vbias vcas tri tri tri tri tri sine tri sine sine tri sine sine sine tri sine sine sine sine sine tri sine sine sine tri sine sine tri sine tri tri tri tri out outn ref fb tap_array
xvb vdd 0 vc iref vbn vbp 0 dump vcdl_bias
xcb vdd 0 iref vcas icp vbias cell_bias
xload vdd 0 out sum_load
cload out 0 1p
xloadn vdd 0 outn sum_load
cloadn outn 0 1p

* every tap selected from 15 ns in the last run; the pump's bias current is read at icp
vtri tri 0 pwl(0 0 15n 0 15.1n {trix*vdd})
vicp vdd icp 0

* detector inputs
cref ref 0 5f
cfb fb 0 5f

.save v(clk0) v(xarray.tap0) v(xarray.tap1) v(xarray.tap2) v(xarray.tap3) v(xarray.tap4) v(xarray.tap5) v(xarray.tap6) v(xarray.tap7) v(xarray.tap8) v(xarray.tap9) v(xarray.tap10) v(xarray.tap11) v(xarray.tap12) v(xarray.tap13) v(xarray.tap14) v(xarray.tap15) v(xarray.tap16) v(xarray.tap17) v(xarray.tap18) v(xarray.tap19) v(xarray.tap20) v(xarray.tap21) v(xarray.tap22) v(xarray.tap23) v(xarray.tap24) v(xarray.tap25) v(xarray.tap26) v(xarray.tap27) v(xarray.tap28) v(xarray.tap29) v(xarray.tap30) v(xarray.tap31) v(xarray.tap32) v(out) v(xarray.xs5.on) v(xarray.xs7.on) v(xarray.xs8.on) v(xarray.xs10.on) v(xarray.xs11.on) v(xarray.xs12.on) v(xarray.xs14.on) v(xarray.xs15.on) v(xarray.xs16.on) v(xarray.xs17.on) v(xarray.xs18.on) v(xarray.xs20.on) v(xarray.xs21.on) v(xarray.xs22.on) v(xarray.xs24.on) v(xarray.xs25.on) v(xarray.xs27.on) v(vdd) i(vicp) v(outn)
.tran 20p 30.4n 0 20p
.control

* secant search of vc for a span of 5 ns in the third cycle, on the line's speed (1/span),
* which is close to linear in vc. A single edge after a long pause reads about 1% shorter
* than the running line, so the trim runs at 100 MHz. Results are carried in shell
* variables, which outlive each run's plot.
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
let t32 = t0 + 9e-9
meas tran t32 when v(xarray.tap32)=$threshold rise=1 from=$&t0
let speed = 1/(t32 - t0)
set sa = "$&speed"
foreach pass 1 2 3
  alterparam vcx = $vb
  reset
  run
  meas tran t0 when v(xarray.tap0)=$threshold rise=3
  let t32 = t0 + 9e-9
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

* 20 cycles at 100 MHz with vc held at the trim
alterparam vcx = $vb
reset
tran 20p 200.4n 0 20p
let vc_trim_v = $vb
print vc_trim_v
set wr_singlescale
set wr_vecnames
wrdata array.dat v(clk0) v(xarray.tap0) v(xarray.tap1) v(xarray.tap2) v(xarray.tap3) v(xarray.tap4) v(xarray.tap5) v(xarray.tap6) v(xarray.tap7) v(xarray.tap8) v(xarray.tap9) v(xarray.tap10) v(xarray.tap11) v(xarray.tap12) v(xarray.tap13) v(xarray.tap14) v(xarray.tap15) v(xarray.tap16) v(xarray.tap17) v(xarray.tap18) v(xarray.tap19) v(xarray.tap20) v(xarray.tap21) v(xarray.tap22) v(xarray.tap23) v(xarray.tap24) v(xarray.tap25) v(xarray.tap26) v(xarray.tap27) v(xarray.tap28) v(xarray.tap29) v(xarray.tap30) v(xarray.tap31) v(xarray.tap32) v(out) v(xarray.xs5.on) v(xarray.xs7.on) v(xarray.xs8.on) v(xarray.xs10.on) v(xarray.xs11.on) v(xarray.xs12.on) v(xarray.xs14.on) v(xarray.xs15.on) v(xarray.xs16.on) v(xarray.xs17.on) v(xarray.xs18.on) v(xarray.xs20.on) v(xarray.xs21.on) v(xarray.xs22.on) v(xarray.xs24.on) v(xarray.xs25.on) v(xarray.xs27.on)

* Every tap selected from 15 ns, for the taps' times against the sine mask and for the kick
* that switching every cell gives the pump's bias, whose branch is apart from the cells'.
alterparam trix = 1
reset
tran 20p 70.4n 0 20p
meas tran icp_before find i(vicp) at=14.9n
meas tran icp_high max i(vicp) from=15n to=45n
meas tran icp_low min i(vicp) from=15n to=45n
let up = abs(icp_high - icp_before)
let down = abs(icp_low - icp_before)
let loop_bias_kick_pct = (up + down + abs(up - down))/2/abs(icp_before)*100
print loop_bias_kick_pct
wrdata array_all.dat v(clk0) v(xarray.tap0) v(xarray.tap1) v(xarray.tap2) v(xarray.tap3) v(xarray.tap4) v(xarray.tap5) v(xarray.tap6) v(xarray.tap7) v(xarray.tap8) v(xarray.tap9) v(xarray.tap10) v(xarray.tap11) v(xarray.tap12) v(xarray.tap13) v(xarray.tap14) v(xarray.tap15) v(xarray.tap16) v(xarray.tap17) v(xarray.tap18) v(xarray.tap19) v(xarray.tap20) v(xarray.tap21) v(xarray.tap22) v(xarray.tap23) v(xarray.tap24) v(xarray.tap25) v(xarray.tap26) v(xarray.tap27) v(xarray.tap28) v(xarray.tap29) v(xarray.tap30) v(xarray.tap31) v(xarray.tap32)

* Off: no cell selected, every gate still toggling. Whatever tone is left on out and outn
* comes through the pairs' overlap and the wiring, the last 8 of 12 cycles.
alterparam trix = 0
alterparam enx = 0
reset
tran 20p 120.4n 40n 20p
wrdata array_off.dat v(out) v(outn)
.endc
.end
