Maksin whole circuit, 130 cycles at 100 MHz
.include maksin_fixture.sp

* clock: 50 ohm source, 100 ps edges, duty at the midpoint (0.5 unless a run sets it)
.param duty=0.5
vclk clksource 0 pulse(0 {vdd} 0 100p 100p {duty*10n - 100p} 10n)
rclk clksource clk 50

.save v(xdut.xarray.tap0) v(xdut.xarray.tap32) v(out) v(outn) i(vsupply) v(xdut.vc)
* The maximum step is 12.5 ps. On ss_cold 25 ps read the locked span 0.29% of T/2 short and
* HD3 3.7 dB low against 12.5 ps, and 6.25 ps agreed with 12.5 ps within 0.001%.
.tran 12.5p 1300n 0 12.5p
.control
run
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(xdut.xarray.tap0) v(xdut.xarray.tap32) v(out) v(outn) i(vsupply) v(xdut.vc)
.endc
.end
