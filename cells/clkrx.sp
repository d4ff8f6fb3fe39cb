* clock receiver, two inverters from the 50 ohm input
.subckt clkrx vdd vss clk clk0

* first inverter small to load the pad lightly, p/n ratio puts its threshold near vdd/2
xp1 c1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xn1 c1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second inverter at the same ratio, so the pair adds no duty error
xp2 clk0 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.18 ps=10.18
xn2 clk0 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clkrx
