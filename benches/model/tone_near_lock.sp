Maksin whole circuit started from the locked loop's state, for the model comparison
.include signoff_header.spice
.include signoff_cells.spice
.include ../../cells/maksin.sp
.include model_inputs.spice

* 100 MHz clock through 50 ohm, 100 ps edges
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u
vclk clksource 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clksource clk 50
vrst rst 0 0

* mask 0x0B77DDA0
vhigh high 0 {vdd}
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rsel4 sel4 0 1k
rsel5 sel5 high 1k
rsel6 sel6 0 1k
rsel7 sel7 high 1k
rsel8 sel8 high 1k
rsel9 sel9 0 1k
rsel10 sel10 high 1k
rsel11 sel11 high 1k
rsel12 sel12 high 1k
rsel13 sel13 0 1k
rsel14 sel14 high 1k
rsel15 sel15 high 1k
rsel16 sel16 high 1k
rsel17 sel17 high 1k
rsel18 sel18 high 1k
rsel19 sel19 0 1k
rsel20 sel20 high 1k
rsel21 sel21 high 1k
rsel22 sel22 high 1k
rsel23 sel23 0 1k
rsel24 sel24 high 1k
rsel25 sel25 high 1k
rsel26 sel26 0 1k
rsel27 sel27 high 1k
rsel28 sel28 0 1k
rsel29 sel29 0 1k
rsel30 sel30 0 1k
rsel31 sel31 0 1k

xdut vdd 0 clk iref rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 out outn maksin

* receiver inputs
cload out 0 1p
cloadn outn 0 1p

* Every node but out and outn starts where the loop run ended, at a rising clock edge as here,
* so the line, vc, the detector's latches and the bias start locked and in phase.
.include loop_state.spice

* A guess for the outputs, without which the operating point starts from a singular matrix
* at outn and falls back on gmin stepping.
.nodeset v(out)={vdd-0.27} v(outn)={vdd-0.27}

.save v(xdut.xarray.tap0) v(xdut.xarray.tap32) v(out) v(xdut.vc)
* same maximum step as the tone bench
.tran 12.5p {cycles*10n} 0 12.5p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata tone_near_lock.dat v(xdut.xarray.tap0) v(xdut.xarray.tap32) v(out) v(xdut.vc)
.endc
.end
