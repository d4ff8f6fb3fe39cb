Maksin model input, span error of the locked loop started near lock
.include signoff_header.spice
.include signoff_cells.spice
.include model_inputs.spice

* 100 MHz clock through 50 ohm
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u
vclk clksource 0 pulse(0 {vdd} 0.4n 100p 100p 4.9n 10n)
rclk clksource clk 50

* receiver, array with its tap buffers, detector, pump and bias, wired as in the top level;
* mask 0x0B77DDA0 with out and outn held at their mean level
xclkrx vdd 0 clk clk0 clkrx
xarray vdd 0 clk0 vbn vbp vbias vcas 0 0 0 0 0 vdd 0 vdd vdd 0 vdd vdd vdd 0 vdd vdd vdd vdd vdd 0 vdd vdd vdd 0 vdd vdd 0 vdd 0 0 0 0 out outn ref fb tap_array
xpfd vdd 0 rst ref fb up dn pfd
xcp vdd 0 up dn icp rst vc dump charge_pump
xvb vdd 0 vc iref vbn vbp rst dump vcdl_bias
xcb vdd 0 iref vcas icp vbias cell_bias
vrst rst 0 0
vout out 0 {vdd-0.27}
voutn outn 0 {vdd-0.27}
cclk0 clk0 0 5f
cvbn vbn 0 10f
cvbp vbp 0 10f
cvbias vbias 0 10f
ciref iref 0 5f
cdump dump 0 5f
cvcas vcas 0 10f
cref ref 0 10f
cfb fb 0 10f
cvc vc 0 5f

* The run starts with vc near lock and the detector armed and idle, in place of a reset,
* because reset would pull vc to vdd. The up flip-flop's clock (refd) is high at the start,
* where its latch has two states, so its inner nodes are set too or it may start set.
.ic v(vc)={vc_start} v(xpfd.arm)={vdd} v(xpfd.xarm.qb)=0
.ic v(up)=0 v(xpfd.xup.qb)={vdd} v(xpfd.xup.n1)=0 v(xpfd.xup.n2)={vdd}
+ v(xpfd.xup.n3)=0 v(xpfd.xup.n4)={vdd}
.ic v(dn)=0 v(xpfd.xdn.qb)={vdd}

.save v(xarray.tap0) v(xarray.tap32) v(vc)
.tran 25p {cycles*10n + 0.4n} 0 25p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata loop_span.dat v(xarray.tap0) v(xarray.tap32) v(vc)
.endc
.end
