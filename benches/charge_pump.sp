Maksin charge pump currents over vc
.param upx=1 dnx=0
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u
xcb vdd 0 iref vcas icp vbias cell_bias
vup up 0 {upx*vdd}
vdn dn 0 {dnx*vdd}
xcp vdd 0 up dn icp 0 vc dump charge_pump
vvc vc 0 0.9

* the dump node held at vc, as vcdl_bias holds it
edump dump 0 vc 0 1

.control
op
let top = v(vdd) - 0.35
set vtop = "$&top"

* up alone, then down alone, from 0.35 V to vdd - 0.35 V
dc vvc 0.35 $vtop 0.01
alterparam upx = 0
alterparam dnx = 1
reset
dc vvc 0.35 $vtop 0.01
let iup = dc1.vvc#branch
let idn = -dc2.vvc#branch
let mismatch = abs(iup - idn)/((iup + idn)/2)*100
let up_min_ua = vecmin(iup)*1e6
let up_max_ua = vecmax(iup)*1e6
let dn_min_ua = vecmin(idn)*1e6
let dn_max_ua = vecmax(idn)*1e6
let mismatch_pct = vecmax(mismatch)
print up_min_ua up_max_ua dn_min_ua dn_max_ua mismatch_pct
.endc
.end
