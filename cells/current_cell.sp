* unit current cell, 40 uA steered between out and outn
.subckt current_cell vss sel on onb vbias vcas out outn

* select switch, wide so it drops about 20 mV and the bias replica matches it
xsw s1 sel vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* source, 15 um2 for about 1% current spread at 0.2 V overdrive
xsrc s2 vbias s1 vss sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode, low overdrive to keep the stack under 0.45 V in triangle mode
xcas s3 vcas s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering pair, short for speed
xon out on s3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff outn onb s3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Overlap dummies, half width with both ends on the output, so each output sees the overlap
* of on and of onb alike and an edge of the pair puts no net charge on it. Every gate toggles
* whatever the mask, and without them each unselected cell put about 0.9 fC an edge on out.
xdon out onb out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdoff outn on outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends current_cell

* reference diode of the unit sources, a copy of one cell's switch and source, one at each
* end of the array
.subckt cell_reference vdd vss vbias
xsw s1 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrc vbias vbias s1 vss sky130_fd_pr__nfet_01v8 w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends cell_reference
