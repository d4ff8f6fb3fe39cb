Maksin clock stopped for 20 cycles high, then for 20 cycles low, restarted without rst
.include maksin_fixture.sp

* clock: the running pulse, held high from 602 to 802 ns and low from 1207 to 1407 ns
vclk running 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
bclk clksource 0 v = (time > 602n && time < 802n) ? v(vdd) : ((time > 1207n && time < 1407n) ? 0 : v(running))
rclk clksource clk 50

.save v(xdut.xarray.tap0) v(xdut.xarray.tap32) v(xdut.vc) v(vdd)
.tran 50p 1900n 0 50p
.control
run
meas tran supply find v(vdd) at=100n
let half = supply/2

* span before the stop, and at 10, 20 and 40 cycles after each restart; a lock on 3T/2
* would read 50%
meas tran a0 when v(xdut.xarray.tap0)=$&half rise=1 from=590n
meas tran b0 when v(xdut.xarray.tap32)=$&half rise=1 from=$&a0
meas tran a1 when v(xdut.xarray.tap0)=$&half rise=1 from=900n
meas tran b1 when v(xdut.xarray.tap32)=$&half rise=1 from=$&a1
meas tran a2 when v(xdut.xarray.tap0)=$&half rise=1 from=1000n
meas tran b2 when v(xdut.xarray.tap32)=$&half rise=1 from=$&a2
meas tran a3 when v(xdut.xarray.tap0)=$&half rise=1 from=1190n
meas tran b3 when v(xdut.xarray.tap32)=$&half rise=1 from=$&a3
meas tran a4 when v(xdut.xarray.tap0)=$&half rise=1 from=1500n
meas tran b4 when v(xdut.xarray.tap32)=$&half rise=1 from=$&a4
meas tran a5 when v(xdut.xarray.tap0)=$&half rise=1 from=1600n
meas tran b5 when v(xdut.xarray.tap32)=$&half rise=1 from=$&a5
meas tran a6 when v(xdut.xarray.tap0)=$&half rise=1 from=1800n
meas tran b6 when v(xdut.xarray.tap32)=$&half rise=1 from=$&a6
meas tran vc_stopped_high find v(xdut.vc) at=800n
meas tran vc_stopped_low find v(xdut.vc) at=1405n
let span_before_pct = (b0 - a0)/5e-9*100
let span_high_10_pct = (b1 - a1)/5e-9*100
let span_high_20_pct = (b2 - a2)/5e-9*100
let span_high_40_pct = (b3 - a3)/5e-9*100
let span_low_10_pct = (b4 - a4)/5e-9*100
let span_low_20_pct = (b5 - a5)/5e-9*100
let span_low_40_pct = (b6 - a6)/5e-9*100
print span_before_pct span_high_10_pct span_high_20_pct span_high_40_pct span_low_10_pct span_low_20_pct span_low_40_pct vc_stopped_high vc_stopped_low
.endc
.end
