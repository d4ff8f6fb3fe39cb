* summing load, about 800 ohm of high-resistance poly
.subckt sum_load vdd vss out

* two 1.6 kohm legs, wide to keep 0.6 mA peak well under the density limit
xr1 vdd out vss sky130_fd_pr__res_high_po w=2.85 l=13 mult=1
xr2 vdd out vss sky130_fd_pr__res_high_po w=2.85 l=13 mult=1
.ends sum_load
