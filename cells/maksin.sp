* Maksin top level, wiring and estimated wire loads
.subckt maksin vdd vss clk iref rst tri en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 out outn
xclkrx vdd vss clk clk0 clkrx
xarray vdd vss clk0 vbn vbp vbias vcas en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 tri out outn ref fb tap_array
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
