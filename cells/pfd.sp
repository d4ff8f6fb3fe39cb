* phase-frequency detector with its arming flip-flop

* gates
.subckt pfd_inv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends pfd_inv

.subckt pfd_inv_fall vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends pfd_inv_fall

.subckt pfd_nand2 vdd vss a b y
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58
.ends pfd_nand2

.subckt pfd_aoi21 vdd vss a b c y
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xpb m b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xpc y c m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.23 pd=3.58 ps=1.8
xnb n b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.23 as=0.44 pd=1.8 ps=3.58
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pfd_aoi21

.subckt pfd_nand3 vdd vss a b c y
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.23 pd=3.58 ps=1.8
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.23 as=0.23 pd=1.8 ps=1.8
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.23 as=0.44 pd=1.8 ps=3.58
.ends pfd_nand3

* edge-triggered flip-flop with D tied high and an active-low clear
.subckt pfd_dff vdd vss clk clrb q
x1 vdd vss n4 n2 n1 pfd_nand2
x2 vdd vss n1 clrb clk n2 pfd_nand3
x3 vdd vss n2 clk n4 n3 pfd_nand3
x4 vdd vss n3 clrb n4 pfd_nand2
x5 vdd vss n2 qb q pfd_nand2
x6 vdd vss q n3 clrb qb pfd_nand3
.ends pfd_dff

.subckt pfd vdd vss rst ref fb up dn

* ref and fb both rise at the compared edges (tap 0's fall and tap 32's rise). ref takes two
* inverters to its flip-flop and fb four, because the ref side already has one stage more in
* the array (its ref_driver) and the pump and detector leave dn about 30 ps long. The middle
* pair of fb is a light pmos rise and a fast nmos fall, so it adds mostly pmos delay, as the
* ref_driver does. Two plain inverters left ss_cold at -0.53% of T/2 and sf at +0.29%.
xiref1 vdd vss ref refa pfd_inv
xiref2 vdd vss refa refd pfd_inv
xifb1 vdd vss fb fbb pfd_inv
xifb2 vdd vss fbb fbc pfd_inv
xifb3 vdd vss fbc fbe pfd_inv_fall
xifb4 vdd vss fbe fbd pfd_inv

* arming: released on the first rising edge of tap 0 after rst
xirst vdd vss rst rstb pfd_inv
xarm vdd vss refa rstb arm pfd_dff

* dummy load on fbb for the arming flip-flop's two clock inputs on refa
xfbload1 vdd vss fbb vss vss fbload1 pfd_nand3
xfbload2 vdd vss vss fbb vss fbload2 pfd_nand3

* detector
xup vdd vss refd clrb up pfd_dff
xdn vdd vss fbd clrb dn pfd_dff

* reset when both are set, or while disarmed. One gate from up and dn to the clear keeps
* the overlap of the two pulses short, where a mismatch of the pump currents adds charge.
xarmb vdd vss arm armb pfd_inv
xclr vdd vss up dn armb clrb pfd_aoi21
.ends pfd
