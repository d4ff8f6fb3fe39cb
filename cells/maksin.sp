* Maksin top level, wiring and estimated wire loads
.subckt maksin vdd vss clk iref rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 out outn
xclkrx vdd vss clk clk0 clkrx
xarray vdd vss clk0 vbn vbp vbias vcas sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 out outn ref fb tap_array
xpfd vdd vss rst ref fb up dn pfd
xcp vdd vss up dn icp rst vc dump charge_pump
xvb vdd vss vc iref vbn vbp rst dump vcdl_bias
xcb vdd vss iref vcas icp vbias cell_bias
xload vdd vss out sum_load
xloadn vdd vss outn sum_load

* wire loads outside the drawn array, from its edge to the other blocks and the pin
cclk0 clk0 vss 5f
cvbn vbn vss 10f
cvbp vbp vss 10f
cvbias vbias vss 10f
ciref iref vss 5f
cdump dump vss 5f
cvcas vcas vss 10f
cref ref vss 10f
cfb fb vss 10f
cvc vc vss 5f
cout out vss 50f
coutn outn vss 50f
.ends maksin
