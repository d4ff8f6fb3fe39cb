Maksin whole circuit, 130 cycles at 100 MHz
.include maksin_fixture.sp

* clock: 50 ohm source, 100 ps edges, 50% duty at the midpoint
vclk clksource 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clksource clk 50

.save v(xdut.xarray.tap0) v(xdut.xarray.tap32) v(out) i(vsupply) v(xdut.vc)
.tran 50p 1300n 0 50p
.control
run
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(xdut.xarray.tap0) v(xdut.xarray.tap32) v(out) i(vsupply) v(xdut.vc)
.endc
.end
