Maksin model input, load resistance and capacitance at out
.include signoff_header.spice
.include signoff_cells.spice

* clock held low, so every cell is off and out sees only the load and the drains
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u
vclk clk 0 0
vvc vc 0 0.9
xclkrx vdd 0 clk clk0 clkrx
xarray vdd 0 clk0 vbn vbp vbias vcas 0 0 0 0 0 vdd 0 vdd vdd 0 vdd vdd vdd 0 vdd vdd vdd vdd vdd 0 vdd vdd vdd 0 vdd vdd 0 vdd 0 0 0 0 out outn ref fb tap_array
xvb vdd 0 vc iref vbn vbp 0 dump vcdl_bias
xcb vdd 0 iref vcas icp vbias cell_bias
vicp icp vdd 0
cref ref 0 15f
cfb fb 0 15f

* load, the wire from the array's edge to the pin, and the 1 pF receiver input
xload vdd 0 out sum_load
cwire out 0 50f
cload out 0 1p
iprobe 0 out dc 0 ac 1

* outn as in the top level
xloadn vdd 0 outn sum_load
cwiren outn 0 50f
cloadn outn 0 1p

.control
set num_threads=1

* Straight to gmin stepping: with the clock held the line's first Newton step met a singular
* matrix on some mismatch draws (ff_cold), which ngspice survives but the bench counts as failed.
option noopiter
ac dec 50 1e6 1e11
meas ac resistance find vm(out) at=1e6
let corner = resistance/sqrt(2)
set at_corner = "$&corner"
meas ac pole when vm(out)=$at_corner
let load_ohm = resistance
let load_pf = 1e12/(2*pi*pole*resistance)
print load_ohm load_pf
.endc
.end
