probe of the line span against vc
.include ../cells/tap_slice.sp
.include ../cells/tap_array.sp
.param vcx=1.8
vsup vdd 0 {vdd}
vclk ck 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk ck clk 50
iref vdd iref 20u
vvc vc 0 {vcx}
xclkrx vdd 0 clk clk0 clkrx
xarray vdd 0 clk0 vbn vbp iref vcas 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 out ref fb tap_array
xvb vdd 0 vc iref vbn vbp vcdl_bias
xcb vdd 0 iref vcas icp cell_bias
rdump icp vdd 10k
rout out vdd 800
cvbn vbn 0 60f
cvbp vbp 0 60f
.tran 20p 25n 0 20p
.control
set num_threads=1
foreach v 1.8 1.6 1.4 1.2 1.0 0.9 0.8 0.7 0.6 0.5 0.0
  alterparam vcx=$v
  reset
  run
  meas tran vd find v(vdd) at=1n
  let th = vd/2
  meas tran t0 when v(xarray.tap0)=$&th rise=2
  meas tran t32 when v(xarray.tap32)=$&th rise=1 from=$&t0
  meas tran ib find i(vsup) at=0.5n
  let spanpct = (t32-t0)/5e-9*100
  echo "vc $v span_pct $&spanpct ibias $&ib"
end
.endc
.end
