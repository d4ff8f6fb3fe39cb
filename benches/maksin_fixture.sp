* Maksin top level with its bench sources, shared by the whole-circuit decks
.include ../cells/tap_array.sp
.include ../cells/maksin.sp

* supply ramp, and the reference from its own source once the supply is up
vsupply vdd 0 pwl(0 0 5n {vdd})
vrefsupply refsupply 0 pwl(0 0 5n {vdd})
iref refsupply iref pwl(0 0 5n 0 6n 20u)

* rst for the first two cycles
vrst rstsource 0 pwl(0 0 5n {vdd} 20n {vdd} 20.1n 0)
rrst rstsource rst 1k

* mask 0x0B77DDA0; tri_mode = 1 selects every cell, the triangle
.param tri_mode=0
vhigh high 0 pwl(0 0 5n {vdd})
vtri trisource 0 pwl(0 0 5n {tri_mode*vdd})
rsel0 sel0 trisource 1k
rsel1 sel1 trisource 1k
rsel2 sel2 trisource 1k
rsel3 sel3 trisource 1k
rsel4 sel4 trisource 1k
rsel5 sel5 high 1k
rsel6 sel6 trisource 1k
rsel7 sel7 high 1k
rsel8 sel8 high 1k
rsel9 sel9 trisource 1k
rsel10 sel10 high 1k
rsel11 sel11 high 1k
rsel12 sel12 high 1k
rsel13 sel13 trisource 1k
rsel14 sel14 high 1k
rsel15 sel15 high 1k
rsel16 sel16 high 1k
rsel17 sel17 high 1k
rsel18 sel18 high 1k
rsel19 sel19 trisource 1k
rsel20 sel20 high 1k
rsel21 sel21 high 1k
rsel22 sel22 high 1k
rsel23 sel23 trisource 1k
rsel24 sel24 high 1k
rsel25 sel25 high 1k
rsel26 sel26 trisource 1k
rsel27 sel27 high 1k
rsel28 sel28 trisource 1k
rsel29 sel29 trisource 1k
rsel30 sel30 trisource 1k
rsel31 sel31 trisource 1k

xdut vdd 0 clk iref rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 out outn maksin

* receiver inputs
cload out 0 1p
cloadn outn 0 1p

