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
rtri tri 0 1k
ren0 en0 0 1k
ren1 en1 0 1k
ren2 en2 0 1k
ren3 en3 0 1k
ren4 en4 0 1k
ren5 en5 high 1k
ren6 en6 0 1k
ren7 en7 high 1k
ren8 en8 high 1k
ren9 en9 0 1k
ren10 en10 high 1k
ren11 en11 high 1k
ren12 en12 high 1k
ren13 en13 0 1k
ren14 en14 high 1k
ren15 en15 high 1k
ren16 en16 high 1k
ren17 en17 high 1k
ren18 en18 high 1k
ren19 en19 0 1k
ren20 en20 high 1k
ren21 en21 high 1k
ren22 en22 high 1k
ren23 en23 0 1k
ren24 en24 high 1k
ren25 en25 high 1k
ren26 en26 0 1k
ren27 en27 high 1k
ren28 en28 0 1k
ren29 en29 0 1k
ren30 en30 0 1k
ren31 en31 0 1k

xdut vdd 0 clk iref rst tri en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 out outn maksin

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
.tran 25p {cycles*10n} 0 25p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata tone_near_lock.dat v(xdut.xarray.tap0) v(xdut.xarray.tap32) v(out) v(xdut.vc)
.endc
.end
