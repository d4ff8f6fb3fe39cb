Maksin whole circuit with the controller driving en and tri, N stepped from 9 to 19
.include ../cells/tap_array.sp
.include ../cells/maksin.sp

* supply ramp, and the reference from its own source once the supply is up
vsupply vdd 0 pwl(0 0 5n {vdd})
vrefsupply refsupply 0 pwl(0 0 5n {vdd})
iref refsupply iref pwl(0 0 5n 0 6n 20u)

* rst for the first two cycles, to the circuit and to the controller
vrst rstsource 0 pwl(0 0 5n {vdd} 20n {vdd} 20.1n 0)
rrst rstsource rst 1k

* clock: 50 ohm source, 100 ps edges, 50% duty
vclk clksource 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clksource clk 50

* The controller runs in Icarus. Its bridges get 100 ps in place of the default 1 ns, so that
* en moves soon after the clock edge, as a register's output would.
abridge_in [clk rst] [clk_d rst_d] pin_in
.model pin_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
actrl [clk_d rst_d] [en31_d en30_d en29_d en28_d en27_d en26_d en25_d en24_d
+ en23_d en22_d en21_d en20_d en19_d en18_d en17_d en16_d
+ en15_d en14_d en13_d en12_d en11_d en10_d en9_d en8_d
+ en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d tri_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["controller_tone.vvp"]
abridge_out [en31_d en30_d en29_d en28_d en27_d en26_d en25_d en24_d
+ en23_d en22_d en21_d en20_d en19_d en18_d en17_d en16_d
+ en15_d en14_d en13_d en12_d en11_d en10_d en9_d en8_d
+ en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d tri_d]
+ [en31 en30 en29 en28 en27 en26 en25 en24
+ en23 en22 en21 en20 en19 en18 en17 en16
+ en15 en14 en13 en12 en11 en10 en9 en8
+ en7 en6 en5 en4 en3 en2 en1 en0 tri] pin_out
.model pin_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

xdut vdd 0 clk iref rst tri en0 en1 en2 en3 en4 en5 en6 en7
+ en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23
+ en24 en25 en26 en27 en28 en29 en30 en31 out outn maksin

* receiver inputs
cload out 0 1p
cloadn outn 0 1p

.save v(xdut.xarray.tap0) v(xdut.xarray.tap32) v(out) i(vsupply)
* 25 ps maximum step, as in the tone bench
.tran 25p 1930n 0 25p
.control
shell iverilog -g2012 -o controller_tone.vvp $ROOT/rtl/maksin_pkg.sv $ROOT/benches/controller_tone.sv $ROOT/rtl/maksin_ctrl.sv
run
set wr_singlescale
set wr_vecnames
wrdata controller_tone.dat v(xdut.xarray.tap0) v(xdut.xarray.tap32) v(out) i(vsupply)
.endc
.end
