Maksin loop range and gain
.include ../cells/tap_array.sp

.param vcx=0 upx=1
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u

* vc held by a source that also takes the up current of a charge pump and sees its capacitor
vvc vc 0 dc {vcx} ac 1
vup up 0 {upx*vdd}
xcp vdd 0 up 0 icp 0 vc dump charge_pump

* one rising edge, held high long enough for the floor span
vclk clksource 0 pulse(0 {vdd} 0.4n 100p 100p 29.9n 60n)
rclk clksource clk 50

xclkrx vdd 0 clk clk0 clkrx
xarray vdd 0 clk0 vbn vbp vbias vcas 0 0 0 0 0 vdd 0 vdd vdd 0 vdd vdd vdd 0 vdd vdd vdd vdd vdd 0 vdd vdd vdd 0 vdd vdd 0 vdd 0 0 0 0 out outn ref fb tap_array
xvb vdd 0 vc iref vbn vbp 0 dump vcdl_bias
xcb vdd 0 iref vcas icp vbias cell_bias
rout out vdd 800
routn outn vdd 800
cvbn vbn 0 60f
cvbp vbp 0 60f

.save v(xarray.tap0) v(xarray.tap32) v(vdd) i(vvc) v(vc) v(dump)
.tran 20p 30n 0 20p
.control

* each run makes a new plot, so results are carried in shell variables

* floor current alone, up to six half periods
run
meas tran supply find v(vdd) at=1n
let half = supply/2
set threshold = "$&half"
set vtop = "$&supply"
let lower = supply - 0.05
set vlower = "$&lower"
meas tran t0 when v(xarray.tap0)=$threshold rise=1
meas tran t32 when v(xarray.tap32)=$threshold rise=1
let span = t32 - t0
set span_floor = "$&span"

* full starving current, and 50 mV below it
alterparam vcx = $vtop
reset
tran 20p 16.2n 0 20p
meas tran t0 when v(xarray.tap0)=$threshold rise=1
meas tran t32 when v(xarray.tap32)=$threshold rise=1
let span = t32 - t0
set span_top = "$&span"
alterparam vcx = $vlower
reset
tran 20p 16.2n 0 20p
meas tran t0 when v(xarray.tap0)=$threshold rise=1
meas tran t32 when v(xarray.tap32)=$threshold rise=1
let span = t32 - t0
set span_lower = "$&span"

* Secant search of vc for a span of 5 ns on the line's speed (1/span), which is close to
* linear in vc. It starts at the vc that the trim found at this corner in release 0.4.1 and
* stops at the first run within 0.01% of T/2, after six runs at most.
let guess = 0.7528
if $vtop < 1.7
  let guess = 0.7956
  if $temp < 0
    let guess = 0.9271
  end
end
if $vtop > 1.9
  let guess = 0.6513
  if $temp < 0
    let guess = 0.7553
  end
end
set vb = "$&guess"
set converged = 0
foreach pass 1 2 3 4 5 6
  if $converged = 0
    alterparam vcx = $vb
    reset
    tran 20p 16.2n 0 20p
    meas tran t0 when v(xarray.tap0)=$threshold rise=1
    let t32 = t0 + 15e-9
    meas tran t32 when v(xarray.tap32)=$threshold rise=1
    let speed = 1/(t32 - t0)
    let residual = (2e8/speed - 1)*100
    set sb = "$&speed"
    if abs(residual) < 0.01
      set converged = 1
    else

      * the second point steps 20 mV toward the target; later ones follow the secant
      if $pass = 1
        let next = $vb - 0.02
        if speed < 2e8
          let next = $vb + 0.02
        end
      else
        let next = $vb + (2e8 - $sb)*($vb - $va)/($sb - $sa)
      end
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
end
set vlock = $vb

* slope about lock from 20 mV either side, and the pump current there
let above = $vlock + 0.02
set vabove = "$&above"
let below = $vlock - 0.02
set vbelow = "$&below"
alterparam vcx = $vabove
reset
tran 20p 16.2n 0 20p
meas tran t0 when v(xarray.tap0)=$threshold rise=1
meas tran t32 when v(xarray.tap32)=$threshold rise=1
let span = t32 - t0
set span_above = "$&span"
alterparam vcx = $vbelow
reset
tran 20p 16.2n 0 20p
meas tran t0 when v(xarray.tap0)=$threshold rise=1
meas tran t32 when v(xarray.tap32)=$threshold rise=1
meas tran current avg i(vvc) from=0.2n to=0.4n
let span = t32 - t0
set span_below = "$&span"
set icp = "$&current"

* dump against vc within 0.1 V of lock, the pump idle so both its currents go to dump
let low = $vlock - 0.1
set vlow = "$&low"
let high = $vlock + 0.1
set vhigh = "$&high"
alterparam upx = 0
reset
dc vvc $vlow $vhigh 0.01
let dump_offset_mv = vecmax(abs(v(dump) - v(vc)))*1e3
set dump_offset = "$&dump_offset_mv"

* loop capacitance from the source's current at 1 MHz
alterparam upx = 1
alterparam vcx = $vlock
reset
ac lin 1 1e6 1e6
let cloop = abs(imag(i(vvc)))/(2*pi*1e6)

* K is the share of the span error that one cycle removes
let iup = abs($icp)
let span_floor_pct = $span_floor/5e-9*100
let span_vdd_pct = $span_top/5e-9*100
let k_start = abs($span_lower - $span_top)/0.05*iup/cloop
let k_lock = abs($span_below - $span_above)/0.04*iup/cloop
let vc_lock_v = $vlock
let icp_ua = iup*1e6
let cloop_pf = cloop*1e12
let dump_offset_mv = $dump_offset
print span_floor_pct span_vdd_pct vc_lock_v icp_ua cloop_pf k_start k_lock dump_offset_mv
.endc
.end
