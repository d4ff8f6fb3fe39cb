Maksin whole circuit with the controller driving the selects, N stepped from 9 to 19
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
* sel moves soon after the clock edge, as a register's output would.
abridge_in [clk rst] [clk_d rst_d] pin_in
.model pin_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
actrl [clk_d rst_d] [sel31_d sel30_d sel29_d sel28_d sel27_d sel26_d sel25_d sel24_d
+ sel23_d sel22_d sel21_d sel20_d sel19_d sel18_d sel17_d sel16_d
+ sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d
+ sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["controller_tone.vvp"]
abridge_out [sel31_d sel30_d sel29_d sel28_d sel27_d sel26_d sel25_d sel24_d
+ sel23_d sel22_d sel21_d sel20_d sel19_d sel18_d sel17_d sel16_d
+ sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d
+ sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d]
+ [sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24
+ sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0] pin_out
.model pin_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

xdut vdd 0 clk iref rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+ sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 out outn maksin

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
