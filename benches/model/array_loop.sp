Maksin model input, extracted array at its trim: edges, step charge and the locked loop
.include signoff_header.spice
.include signoff_cells.spice
.include model_inputs.spice

* 100 MHz clock through 50 ohm
.param vcx=1.0 rvc=1m
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u
vclk clksource 0 pulse(0 {vdd} 0.4n 100p 100p 4.9n 10n)
rclk clksource clk 50

* vc comes from vvc for the trim and the edge records, and from the pump once rvc is opened
vvc vcsource 0 {vcx}
rvc vcsource vc {rvc}

* mask 0x0B77DDA0; the step records alter these sources
ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
ven4 en4 0 0
ven5 en5 0 {vdd}
ven6 en6 0 0
ven7 en7 0 {vdd}
ven8 en8 0 {vdd}
ven9 en9 0 0
ven10 en10 0 {vdd}
ven11 en11 0 {vdd}
ven12 en12 0 {vdd}
ven13 en13 0 0
ven14 en14 0 {vdd}
ven15 en15 0 {vdd}
ven16 en16 0 {vdd}
ven17 en17 0 {vdd}
ven18 en18 0 {vdd}
ven19 en19 0 0
ven20 en20 0 {vdd}
ven21 en21 0 {vdd}
ven22 en22 0 {vdd}
ven23 en23 0 0
ven24 en24 0 {vdd}
ven25 en25 0 {vdd}
ven26 en26 0 0
ven27 en27 0 {vdd}
ven28 en28 0 0
ven29 en29 0 0
ven30 en30 0 0
ven31 en31 0 0

* receiver, array with its tap buffers, detector, pump and bias, wired as in the top level,
* with out and outn held at their mean level
xclkrx vdd 0 clk clk0 clkrx
xarray vdd 0 clk0 vbn vbp vbias vcas en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 out outn ref fb tap_array
xpfd vdd 0 rst ref fb up dn pfd
xcp vdd 0 up dn icp rst vc dump charge_pump
xvb vdd 0 vc iref vbn vbp rst dump vcdl_bias
xcb vdd 0 iref vcas icp vbias cell_bias
vrst rst 0 0
vout out 0 {vdd-0.27}
voutn outn 0 {vdd-0.27}
cclk0 clk0 0 5f
cvbn vbn 0 10f
cvbp vbp 0 10f
cvbias vbias 0 10f
ciref iref 0 5f
cdump dump 0 5f
cvcas vcas 0 10f
cref ref 0 10f
cfb fb 0 10f
cvc vc 0 5f

* The loop starts with vc set and the detector armed and idle, in place of a reset,
* because reset would pull vc to vdd. The up flip-flop's clock (refd) is high at the start,
* where its latch has two states, so its inner nodes are set too or it may start set.
.ic v(vc)={vcx} v(xpfd.arm)={vdd} v(xpfd.xarm.qb)=0
.ic v(up)=0 v(xpfd.xup.qb)={vdd} v(xpfd.xup.n1)=0 v(xpfd.xup.n2)={vdd}
+ v(xpfd.xup.n3)=0 v(xpfd.xup.n4)={vdd}
.ic v(dn)=0 v(xpfd.xdn.qb)={vdd}
.csparam vc_first={vc_guess}
.csparam loop_stop={cycles*10n + 0.4n}
.csparam loop_vc={vc_loop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) i(vout) i(voutn) v(xarray.tap0) v(xarray.tap1) v(xarray.tap2) v(xarray.tap3) v(xarray.tap4) v(xarray.tap5) v(xarray.tap6) v(xarray.tap7) v(xarray.tap8) v(xarray.tap9) v(xarray.tap10) v(xarray.tap11) v(xarray.tap12) v(xarray.tap13) v(xarray.tap14) v(xarray.tap15) v(xarray.tap16) v(xarray.tap17) v(xarray.tap18) v(xarray.tap19) v(xarray.tap20) v(xarray.tap21) v(xarray.tap22) v(xarray.tap23) v(xarray.tap24) v(xarray.tap25) v(xarray.tap26) v(xarray.tap27) v(xarray.tap28) v(xarray.tap29) v(xarray.tap30) v(xarray.tap31) v(xarray.tap32) v(xarray.xs0_on) v(xarray.xs0_onb) v(xarray.xs1_on) v(xarray.xs1_onb) v(xarray.xs2_on) v(xarray.xs2_onb) v(xarray.xs3_on) v(xarray.xs3_onb) v(xarray.xs4_on) v(xarray.xs4_onb) v(xarray.xs5_on) v(xarray.xs5_onb) v(xarray.xs6_on) v(xarray.xs6_onb) v(xarray.xs7_on) v(xarray.xs7_onb) v(xarray.xs8_on) v(xarray.xs8_onb) v(xarray.xs9_on) v(xarray.xs9_onb) v(xarray.xs10_on) v(xarray.xs10_onb) v(xarray.xs11_on) v(xarray.xs11_onb) v(xarray.xs12_on) v(xarray.xs12_onb) v(xarray.xs13_on) v(xarray.xs13_onb) v(xarray.xs14_on) v(xarray.xs14_onb) v(xarray.xs15_on) v(xarray.xs15_onb) v(xarray.xs16_on) v(xarray.xs16_onb) v(xarray.xs17_on) v(xarray.xs17_onb) v(xarray.xs18_on) v(xarray.xs18_onb) v(xarray.xs19_on) v(xarray.xs19_onb) v(xarray.xs20_on) v(xarray.xs20_onb) v(xarray.xs21_on) v(xarray.xs21_onb) v(xarray.xs22_on) v(xarray.xs22_onb) v(xarray.xs23_on) v(xarray.xs23_onb) v(xarray.xs24_on) v(xarray.xs24_onb) v(xarray.xs25_on) v(xarray.xs25_onb) v(xarray.xs26_on) v(xarray.xs26_onb) v(xarray.xs27_on) v(xarray.xs27_onb) v(xarray.xs28_on) v(xarray.xs28_onb) v(xarray.xs29_on) v(xarray.xs29_onb) v(xarray.xs30_on) v(xarray.xs30_onb) v(xarray.xs31_on) v(xarray.xs31_onb)

* Search of vc for a span of 5 ns in the third cycle, on the line's speed (1/span), to within
* 25 ps: the tap times are scaled to T/2, so 0.5% of it is close enough. It starts from the
* bench's guess for this supply and temperature, and every run is the four-cycle record, so
* the run that lands is kept as it is. The second point is a step from the first on a typical
* slope of 0.5 GHz/V. Once lock is bracketed, the steps are regula falsi with the Illinois
* halving: near the floor current the speed hardly moves with vc, and a plain secant step
* overshot there by hundreds of mV. A span that stays short and moves less than 5 ps from the
* last run means the line is at its floor, where vc no longer acts; that run is kept and its
* error printed.
set vnow = "$&vc_first"
set vlow = 0
set vhigh = 0
set moved = 0
set trimmed = 0
foreach pass 1 2 3 4 5 6 7
  alterparam vcx = $vnow
  reset
  tran 20p 40.4n 0 20p
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  set threshold = "$&half"
  set vtop = "$&supply"
  let t0 = 0
  let t32 = 1
  meas tran t0 when v(xarray.tap0)=$threshold rise=3
  meas tran t32 when v(xarray.tap32)=$threshold rise=1 from=$&t0
  let span = t32 - t0
  if abs(span - 5e-9) < 25e-12
    set trimmed = 1
    break
  end
  if $pass > 1
    if span < 5e-9
      if abs(span - $spanlast) < 5e-12
        set trimmed = 1
        break
      end
    end
  end
  let residual = 1/span - 2e8

* bracket, the residual of its far end halved when the same end moves twice
  set rnow = "$&residual"
  if residual < 0
    if $moved = 1
      if $vhigh > 0
        let halved = $rhigh/2
        set rhigh = "$&halved"
      end
    end
    set vlow = $vnow
    set rlow = $rnow
    set moved = 1
  else
    if $moved = 2
      if $vlow > 0
        let halved = $rlow/2
        set rlow = "$&halved"
      end
    end
    set vhigh = $vnow
    set rhigh = $rnow
    set moved = 2
  end

* next vc
  if $pass = 1
    let next = $vnow - residual/5e8
  else
    let next = $vnow - residual*($vnow - $vlast)/(residual - $rlast)
  end
  if $vlow > 0
    if $vhigh > 0
      let next = $vlow - $rlow*($vhigh - $vlow)/($rhigh - $rlow)
    end
  end
  if next < 0.3
    let next = 0.3
  end
  if next > $vtop
    let next = $vtop
  end
  set vlast = $vnow
  set rlast = $rnow
  set spanlast = "$&span"
  set vnow = "$&next"
end
if $trimmed = 0
  echo array_loop: no vc within 25 ps of a 5 ns span in seven runs
  quit 1
end

* the run at the trim is the edge record, of which the last two whole cycles are read
let vc_trim_v = $vnow
let trim_span_error_pct = 100*(span - 5e-9)/5e-9
print vc_trim_v trim_span_error_pct
wrdata array_timing.dat v(clk) i(vout) i(voutn) v(xarray.tap0) v(xarray.tap1) v(xarray.tap2) v(xarray.tap3) v(xarray.tap4) v(xarray.tap5) v(xarray.tap6) v(xarray.tap7) v(xarray.tap8) v(xarray.tap9) v(xarray.tap10) v(xarray.tap11) v(xarray.tap12) v(xarray.tap13) v(xarray.tap14) v(xarray.tap15) v(xarray.tap16) v(xarray.tap17) v(xarray.tap18) v(xarray.tap19) v(xarray.tap20) v(xarray.tap21) v(xarray.tap22) v(xarray.tap23) v(xarray.tap24) v(xarray.tap25) v(xarray.tap26) v(xarray.tap27) v(xarray.tap28) v(xarray.tap29) v(xarray.tap30) v(xarray.tap31) v(xarray.tap32) v(xarray.xs0_on) v(xarray.xs0_onb) v(xarray.xs1_on) v(xarray.xs1_onb) v(xarray.xs2_on) v(xarray.xs2_onb) v(xarray.xs3_on) v(xarray.xs3_onb) v(xarray.xs4_on) v(xarray.xs4_onb) v(xarray.xs5_on) v(xarray.xs5_onb) v(xarray.xs6_on) v(xarray.xs6_onb) v(xarray.xs7_on) v(xarray.xs7_onb) v(xarray.xs8_on) v(xarray.xs8_onb) v(xarray.xs9_on) v(xarray.xs9_onb) v(xarray.xs10_on) v(xarray.xs10_onb) v(xarray.xs11_on) v(xarray.xs11_onb) v(xarray.xs12_on) v(xarray.xs12_onb) v(xarray.xs13_on) v(xarray.xs13_onb) v(xarray.xs14_on) v(xarray.xs14_onb) v(xarray.xs15_on) v(xarray.xs15_onb) v(xarray.xs16_on) v(xarray.xs16_onb) v(xarray.xs17_on) v(xarray.xs17_onb) v(xarray.xs18_on) v(xarray.xs18_onb) v(xarray.xs19_on) v(xarray.xs19_onb) v(xarray.xs20_on) v(xarray.xs20_onb) v(xarray.xs21_on) v(xarray.xs21_onb) v(xarray.xs22_on) v(xarray.xs22_onb) v(xarray.xs23_on) v(xarray.xs23_onb) v(xarray.xs24_on) v(xarray.xs24_onb) v(xarray.xs25_on) v(xarray.xs25_onb) v(xarray.xs26_on) v(xarray.xs26_onb) v(xarray.xs27_on) v(xarray.xs27_onb) v(xarray.xs28_on) v(xarray.xs28_onb) v(xarray.xs29_on) v(xarray.xs29_onb) v(xarray.xs30_on) v(xarray.xs30_onb) v(xarray.xs31_on) v(xarray.xs31_onb)

* Two-cycle step records at the trim. Groups 0 to 3 select every fourth cell, so that a cell's
* step and its overshoot are read in intervals free of other cells' steps. Group 4 selects no
* cell and holds the charge that the gates' edges leave on out whatever the mask.
foreach group 0 1 2 3 4
  reset
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    alter ven$k dc = 0
  end
  if $group = 0
    foreach k 0 4 8 12 16 20 24 28
      alter ven$k dc = $vtop
    end
  end
  if $group = 1
    foreach k 1 5 9 13 17 21 25 29
      alter ven$k dc = $vtop
    end
  end
  if $group = 2
    foreach k 2 6 10 14 18 22 26 30
      alter ven$k dc = $vtop
    end
  end
  if $group = 3
    foreach k 3 7 11 15 19 23 27 31
      alter ven$k dc = $vtop
    end
  end
  tran 20p 20.4n 0 20p
  wrdata step_{$group}.dat i(vout) i(voutn) v(xarray.xs0_on) v(xarray.xs0_onb) v(xarray.xs1_on) v(xarray.xs1_onb) v(xarray.xs2_on) v(xarray.xs2_onb) v(xarray.xs3_on) v(xarray.xs3_onb) v(xarray.xs4_on) v(xarray.xs4_onb) v(xarray.xs5_on) v(xarray.xs5_onb) v(xarray.xs6_on) v(xarray.xs6_onb) v(xarray.xs7_on) v(xarray.xs7_onb) v(xarray.xs8_on) v(xarray.xs8_onb) v(xarray.xs9_on) v(xarray.xs9_onb) v(xarray.xs10_on) v(xarray.xs10_onb) v(xarray.xs11_on) v(xarray.xs11_onb) v(xarray.xs12_on) v(xarray.xs12_onb) v(xarray.xs13_on) v(xarray.xs13_onb) v(xarray.xs14_on) v(xarray.xs14_onb) v(xarray.xs15_on) v(xarray.xs15_onb) v(xarray.xs16_on) v(xarray.xs16_onb) v(xarray.xs17_on) v(xarray.xs17_onb) v(xarray.xs18_on) v(xarray.xs18_onb) v(xarray.xs19_on) v(xarray.xs19_onb) v(xarray.xs20_on) v(xarray.xs20_onb) v(xarray.xs21_on) v(xarray.xs21_onb) v(xarray.xs22_on) v(xarray.xs22_onb) v(xarray.xs23_on) v(xarray.xs23_onb) v(xarray.xs24_on) v(xarray.xs24_onb) v(xarray.xs25_on) v(xarray.xs25_onb) v(xarray.xs26_on) v(xarray.xs26_onb) v(xarray.xs27_on) v(xarray.xs27_onb) v(xarray.xs28_on) v(xarray.xs28_onb) v(xarray.xs29_on) v(xarray.xs29_onb) v(xarray.xs30_on) v(xarray.xs30_onb) v(xarray.xs31_on) v(xarray.xs31_onb)
  destroy all
end

* Locked loop started at the bench's vc at lock for this supply and temperature, or else at the
* trim, every node saved for the whole circuit's start. It stops exactly at a rising clock edge,
* where the whole circuit's clock starts.
if loop_vc > 0
  alterparam vcx = $&loop_vc
end
alterparam rvc = 1e12
reset
delete all
save all
tran 12.5p $&loop_stop 0 12.5p
wrdata loop_span.dat v(xarray.tap0) v(xarray.tap32) v(vc)
set filetype=binary
write loop_state.raw
.endc
.end
