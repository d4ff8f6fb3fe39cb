Maksin tap array alone, its line trimmed to a span of T/2
.include ../cells/clkrx.sp
.include ../cells/vcdl_bias.sp
.include ../cells/cell_bias.sp
.include ../cells/sum_load.sp

* 100 MHz clock through 50 ohm
.param trix=0 enx=1

* first guess of vc at each locked corner, from the trims of release 0.4.1; the control block
* sets tempx to the run's temperature
.param tempx=27
.param vcx={tempx < 0 ? (vdd < 1.7 ? 0.9286 : 0.7580) : (tempx > 100 ? (vdd < 1.7 ? 0.7976 : 0.6549) : 0.7552)}
vsupply vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 20u
vvc vc 0 {vcx}
vclk clksource 0 pulse(0 {vdd} 0.4n 100p 100p 4.9n 10n)
rclk clksource clk 50

* mask 0x0B77DDA0, selected cells summed into the load and the 1 pF receiver input; enx = 0
* turns the mask off, and tri selects the cells outside it
vsine sine 0 {enx*vdd}
xclkrx vdd 0 clk clk0 clkrx
xarray vdd 0 clk0 vbn vbp vbias vcas tri tri tri tri tri sine tri sine sine tri sine sine sine tri sine sine sine sine sine tri sine sine sine tri sine sine tri sine tri tri tri tri out outn ref fb tap_array
xvb vdd 0 vc iref vbn vbp 0 dump vcdl_bias
xcb vdd 0 iref vcas icp vbias cell_bias
xload vdd 0 out sum_load
cload out 0 1p
xloadn vdd 0 outn sum_load
cloadn outn 0 1p

* every tap selected from 15 ns in the last run; the pump's bias current is read at icp
vtri tri 0 pwl(0 0 15n 0 15.1n {trix*vdd})
vicp vdd icp 0

* detector inputs
cref ref 0 5f
cfb fb 0 5f

.save v(clk0) v(xarray.tap0) v(xarray.tap1) v(xarray.tap2) v(xarray.tap3) v(xarray.tap4) v(xarray.tap5) v(xarray.tap6) v(xarray.tap7) v(xarray.tap8) v(xarray.tap9) v(xarray.tap10) v(xarray.tap11) v(xarray.tap12) v(xarray.tap13) v(xarray.tap14) v(xarray.tap15) v(xarray.tap16) v(xarray.tap17) v(xarray.tap18) v(xarray.tap19) v(xarray.tap20) v(xarray.tap21) v(xarray.tap22) v(xarray.tap23) v(xarray.tap24) v(xarray.tap25) v(xarray.tap26) v(xarray.tap27) v(xarray.tap28) v(xarray.tap29) v(xarray.tap30) v(xarray.tap31) v(xarray.tap32) v(out) v(xarray.xs5.on) v(xarray.xs7.on) v(xarray.xs8.on) v(xarray.xs10.on) v(xarray.xs11.on) v(xarray.xs12.on) v(xarray.xs14.on) v(xarray.xs15.on) v(xarray.xs16.on) v(xarray.xs17.on) v(xarray.xs18.on) v(xarray.xs20.on) v(xarray.xs21.on) v(xarray.xs22.on) v(xarray.xs24.on) v(xarray.xs25.on) v(xarray.xs27.on) v(vdd) i(vicp) v(outn) v(vc)
.tran 20p 30.4n 0 20p
.control

* Secant search of vc for a span of 5 ns in the third cycle, on the line's speed (1/span),
* which is close to linear in vc. It starts at the corner's first guess and stops at the first
* run within 0.01% of T/2, after six runs at most. A single edge after a long pause reads
* about 1% shorter than the running line, so the trim runs at 100 MHz. Results are carried in
* shell variables, which outlive each run's plot.
alterparam tempx = $temp
set converged = 0
set runs = 0
foreach pass 1 2 3 4 5 6
  if $converged = 0
    reset
    run
    if $pass = 1
      meas tran supply find v(vdd) at=1n
      meas tran guess find v(vc) at=1n
      let half = supply/2
      set threshold = "$&half"
      set vtop = "$&supply"
      set vb = "$&guess"
    end
    meas tran t0 when v(xarray.tap0)=$threshold rise=3
    let t32 = t0 + 9e-9
    meas tran t32 when v(xarray.tap32)=$threshold rise=1 from=$&t0
    let speed = 1/(t32 - t0)
    let residual = (2e8/speed - 1)*100
    set sb = "$&speed"
    set residual = "$&residual"
    set runs = $pass
    if abs(residual) < 0.01
      set converged = 1
    else

      * the second point steps 20 mV toward the target; later ones follow the secant
      if $pass = 1
        let next = $vb - 0.02
        if speed < 2e8
          let next = $vb + 0.02
        end
      else
        let next = $vb + (2e8 - $sb)*($vb - $va)/($sb - $sa)
      end
      if next < 0.3
        let next = 0.3
      end
      if next > $vtop
        let next = $vtop
      end
      set va = $vb
      set sa = $sb
      set vb = "$&next"
      alterparam vcx = $vb
    end
  end
end
let trim_runs = $runs
let trim_residual_pct = $residual
print trim_runs trim_residual_pct

* 12 cycles at 100 MHz with vc held at the trim; the span settles within five
alterparam vcx = $vb
reset
tran 20p 120.4n 0 20p
let vc_trim_v = $vb
print vc_trim_v
set wr_singlescale
set wr_vecnames
wrdata array.dat v(clk0) v(xarray.tap0) v(xarray.tap1) v(xarray.tap2) v(xarray.tap3) v(xarray.tap4) v(xarray.tap5) v(xarray.tap6) v(xarray.tap7) v(xarray.tap8) v(xarray.tap9) v(xarray.tap10) v(xarray.tap11) v(xarray.tap12) v(xarray.tap13) v(xarray.tap14) v(xarray.tap15) v(xarray.tap16) v(xarray.tap17) v(xarray.tap18) v(xarray.tap19) v(xarray.tap20) v(xarray.tap21) v(xarray.tap22) v(xarray.tap23) v(xarray.tap24) v(xarray.tap25) v(xarray.tap26) v(xarray.tap27) v(xarray.tap28) v(xarray.tap29) v(xarray.tap30) v(xarray.tap31) v(xarray.tap32) v(out) v(xarray.xs5.on) v(xarray.xs7.on) v(xarray.xs8.on) v(xarray.xs10.on) v(xarray.xs11.on) v(xarray.xs12.on) v(xarray.xs14.on) v(xarray.xs15.on) v(xarray.xs16.on) v(xarray.xs17.on) v(xarray.xs18.on) v(xarray.xs20.on) v(xarray.xs21.on) v(xarray.xs22.on) v(xarray.xs24.on) v(xarray.xs25.on) v(xarray.xs27.on)

* Every tap selected from 15 ns, for the taps' times against the sine mask and for the kick
* that switching every cell gives the pump's bias, whose branch is apart from the cells'.
alterparam trix = 1
reset
tran 20p 70.4n 0 20p
meas tran icp_before find i(vicp) at=14.9n
meas tran icp_high max i(vicp) from=15n to=45n
meas tran icp_low min i(vicp) from=15n to=45n
let up = abs(icp_high - icp_before)
let down = abs(icp_low - icp_before)
let loop_bias_kick_pct = (up + down + abs(up - down))/2/abs(icp_before)*100
print loop_bias_kick_pct
wrdata array_all.dat v(clk0) v(xarray.tap0) v(xarray.tap1) v(xarray.tap2) v(xarray.tap3) v(xarray.tap4) v(xarray.tap5) v(xarray.tap6) v(xarray.tap7) v(xarray.tap8) v(xarray.tap9) v(xarray.tap10) v(xarray.tap11) v(xarray.tap12) v(xarray.tap13) v(xarray.tap14) v(xarray.tap15) v(xarray.tap16) v(xarray.tap17) v(xarray.tap18) v(xarray.tap19) v(xarray.tap20) v(xarray.tap21) v(xarray.tap22) v(xarray.tap23) v(xarray.tap24) v(xarray.tap25) v(xarray.tap26) v(xarray.tap27) v(xarray.tap28) v(xarray.tap29) v(xarray.tap30) v(xarray.tap31) v(xarray.tap32)

* Off: no cell selected, every gate still toggling. Whatever tone is left on out and outn
* comes through the pairs' overlap and the wiring, the last 4 of 8 cycles.
alterparam trix = 0
alterparam enx = 0
reset
tran 20p 80.4n 40n 20p
wrdata array_off.dat v(out) v(outn)
.endc
.end
