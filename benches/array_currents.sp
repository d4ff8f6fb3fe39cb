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
xarray vdd 0 clk0 vbn vbp vbias vcas en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 0 out outn ref fb tap_array
xvb vdd 0 vc iref vbn vbp 0 dump vcdl_bias
xcb vdd 0 iref vcas icp vbias cell_bias
vicp vdd icp 0
vout out 0 {vdd-0.27}
voutn outn 0 {vdd-0.27}
cref ref 0 5f
cfb fb 0 5f
ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
ven4 en4 0 0
ven5 en5 0 0
ven6 en6 0 0
ven7 en7 0 0
ven8 en8 0 0
ven9 en9 0 0
ven10 en10 0 0
ven11 en11 0 0
ven12 en12 0 0
ven13 en13 0 0
ven14 en14 0 0
ven15 en15 0 0
ven16 en16 0 0
ven17 en17 0 0
ven18 en18 0 0
ven19 en19 0 0
ven20 en20 0 0
ven21 en21 0 0
ven22 en22 0 0
ven23 en23 0 0
ven24 en24 0 0
ven25 en25 0 0
ven26 en26 0 0
ven27 en27 0 0
ven28 en28 0 0
ven29 en29 0 0
ven30 en30 0 0
ven31 en31 0 0

.control
op
let top = v(vdd)
set vtop = "$&top"

* sums taken about cell 0's current, so that the spread keeps its digits
alter ven0 = $vtop
op
let current = -(i(vout) + i(voutn))*1e6
set reference = "$&current"
alter ven0 = 0
set total = 0
set squares = 0
set lowest = 1e9
set highest = -1e9
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter ven$k = $vtop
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
  alter ven$k = 0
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
