Maksin unit currents along the tap array, one cell selected at a time
.include ../cells/vcdl_bias.sp
.include ../cells/cell_bias.sp

* Line at rest with its input low. Every cell's current goes to out or to outn, so their sum
* is the selected cell's current whichever way the pair is steered.
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u
vvc vc 0 0.75
vclk clk0 0 0
xarray vdd 0 clk0 vbn vbp vbias vcas sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 out outn ref fb tap_array
xvb vdd 0 vc iref vbn vbp 0 dump vcdl_bias
xcb vdd 0 iref vcas icp vbias cell_bias
vicp vdd icp 0
vout out 0 {vdd-0.27}
voutn outn 0 {vdd-0.27}
cref ref 0 5f
cfb fb 0 5f
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
vsel8 sel8 0 0
vsel9 sel9 0 0
vsel10 sel10 0 0
vsel11 sel11 0 0
vsel12 sel12 0 0
vsel13 sel13 0 0
vsel14 sel14 0 0
vsel15 sel15 0 0
vsel16 sel16 0 0
vsel17 sel17 0 0
vsel18 sel18 0 0
vsel19 sel19 0 0
vsel20 sel20 0 0
vsel21 sel21 0 0
vsel22 sel22 0 0
vsel23 sel23 0 0
vsel24 sel24 0 0
vsel25 sel25 0 0
vsel26 sel26 0 0
vsel27 sel27 0 0
vsel28 sel28 0 0
vsel29 sel29 0 0
vsel30 sel30 0 0
vsel31 sel31 0 0

.control
op
let top = v(vdd)
set vtop = "$&top"

* sums taken about cell 0's current, so that the spread keeps its digits
alter vsel0 = $vtop
op
let current = -(i(vout) + i(voutn))*1e6
set reference = "$&current"
alter vsel0 = 0
set total = 0
set squares = 0
set lowest = 1e9
set highest = -1e9
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vsel$k = $vtop
  op
  let current = -(i(vout) + i(voutn))*1e6
  let offset = current - $reference
  let sum = $total + offset
  set total = "$&sum"
  let sum = $squares + offset*offset
  set squares = "$&sum"
  if current < $lowest
    set lowest = "$&current"
  end
  if current > $highest
    set highest = "$&current"
  end
  alter vsel$k = 0
end
let mean_offset = $total/32
let mean_ua = $reference + mean_offset
let variance = $squares/32 - mean_offset*mean_offset
if variance < 0
  let variance = 0
end
let unit_spread_pct = sqrt(variance)/mean_ua*100
let unit_range_pct = ($highest - $lowest)/mean_ua*100
print mean_ua unit_spread_pct unit_range_pct
.endc
.end
