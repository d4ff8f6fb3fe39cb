# Maksin datasheet

Maksin is a 100 MHz sine test-tone source for the built-in self-test of a receiver, on SKY130
at 1.8 V. It turns the 100 MHz square clock into a staircase sine by time-to-analog synthesis.
A line of 32 current-starved inverters is held by a delay-locked loop to a span of half the
clock period, so its taps are T/64 = 156.25 ps apart. Each selected tap steers one 40 uA unit
current into a poly load, and the load voltage takes one step down as each selected tap fires
on the clock's rising wave and one step back up on its falling wave. With the taps chosen at
the times where a sine crosses equally spaced levels, t(n) = asin(y(n)/A)/(2 pi f), the
staircase follows the sine, and the pole of the 800 ohm load with the 1 pF receiver input
smooths the steps. Selecting every tap gives a triangle.

The loop compares the falling edge of tap 0 with the rising edge of tap 32 and drives a charge
pump into a 1 pF MIM capacitor, whose voltage vc sets the starving currents of every stage. In
reset vc is pulled to vdd, the shortest delay, so the loop always approaches the lock from the
short side and can't lock on a multiple of the period. The delay line, its tap gates, unit
cells and tap buffers are drawn as one matched array of 33 slices between two dummy stages
(476 um by 38.9 um). Only slices 0 and 32 drive the detector, so only they carry a whole tap
buffer. Every other slice carries the buffer's input stage with a MIM capacitor in place of
its output stage, so every tap sees the same load.

A small synthesised controller, `maksin_ctrl`, holds the amplitude setting, the mode and an
optional raw mask, and drives the cells' selects `sel[31:0]` from the tone clock. For each
setting N from 9 to 19 its package computes the mask from the equation above, choosing the
amplitude A for the least HD3 of the tap rounding. N = 17 gives 0x0B77DDA0 (taps 5, 7, 8,
10, 11, 12, 14 to 18, 20, 21, 22, 24, 25 and 27), the setting that every figure below is
taken at unless it says otherwise.

## Pins of the analog macro

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, -40 C to 125 C |
| clk | in | 100 MHz square clock, 50% duty, through 50 ohm with 100 ps edges in the benches |
| iref | in | 20 uA reference current, sunk to vss inside. Every figure holds at 20 uA; the fundamental follows iref in proportion, so at ff_cold an iref 10% low (18 uA) fails the amplitude row |
| rst | in | high for at least two clock cycles after power-up |
| sel[31:0] | in | one select a unit cell, from the controller's sel |
| out | out | the tone, about 270 mV below vdd on average, into the 1 pF receiver input |
| outn | out | the complement: every unit current not steered to out, through its own load into 1 pF; out - outn has twice the swing |

## Controller

| Port | Width | Direction | Function |
|---|---|---|---|
| clk | 1 | in | the tone clock |
| rst | 1 | in | asynchronous, active high; every cell off |
| steps | 5 | in | amplitude setting N, 9 to 19 |
| mode | 2 | in | 0 off, 1 sine, 2 triangle, 3 raw mask |
| raw_mask | 32 | in | the mask used in mode 3 |
| en | 32 | out | the tap mask |
| triangle | 1 | out | high in triangle mode |
| sel | 32 | out | en, or every bit in triangle mode; to the macro's sel[31:0] |

Every rising edge of the clock samples the inputs and loads the output registers, so a
change reaches the cells just after a rising edge, when the line has finished the previous
cycle's falling wave. A sine setting outside 9 to 19, the off mode and reset turn every cell
off (out at vdd). The controller was taken through the kit's stock OpenROAD flow on sky130hd
at its slow and fast corners with a 5% derate (bench `flow`).

| Mode | en | triangle | sel | Output |
|---|---|---|---|---|
| off | 0 | 0 | 0 | out at vdd, the cells draw nothing |
| sine | mask of N | 0 | mask of N | the staircase sine |
| triangle | 0 | 1 | all ones | a triangle of about 350 mV peak at tt |
| raw | raw_mask | 0 | raw_mask | any mask, for test |

## Operation

After power-up rst is held for two cycles. vc then starts at vdd, the line's span starts at
35% to 75% of T/2, and the loop locks within 3% of T/2 in 30 to 60 cycles. When the clock
stops, the loop drifts to its floor span (160% to 210% of T/2) and relocks to T/2 within 40
cycles of the clock's return, without a reset.

A change of setting while the tone runs disturbs one cycle's pattern and the loop. The cells
draw more or less current, and the locked span moves by a few percent for about six cycles
after a step of one cell, and for more than ten after a large step such as N = 17 to 9 or a
change to triangle or off (whole circuit driven by the controller at tt, `doc/runs.md`). A test
that changes the setting should wait about 20 cycles before it measures. The sel change must
also reach the array between the end of the falling wave (tap 31, about 0.19 ns after the
clock's rising edge at tt) and the start of the rising wave (tap 0, about 0.35 ns), or some
cells switch in mid-pulse in that one cycle; the controller's flow does not constrain its
clock-to-output delay to that window.

## Performance

The tables on this page are release 0.3's and have not been redone for release 0.4, whose
circuit differs in the tap gates, the bias, the pump's dump node, the detector and the second
output; the README gives release 0.4's sign-off figures. Every figure comes from the sign-off run named at the end of this page (`signoff run` on
`signoff/maksin.toml` and `signoff/tap_array.toml`, ngspice 45 with the KLU solver). In the
whole-circuit benches the array (delay line, tap gates, unit cells and tap buffers) is the
netlist extracted from its layout, with capacitance only, and the other blocks are schematics
with estimated wire loads. Typical is tt at 1.8 V and 27 C. The four other corners are ss at
1.62 V and ff at 1.98 V, each at -40 C and 125 C with the passives at the matching extreme. The
clock is 100 MHz, 50% duty, through 50 ohm with 100 ps edges, out drives 1 pF, and the mask is
0x0B77DDA0.

| Row of the specification | Limit | Value | Worst corner | From | Bench |
|---|---|---|---|---|---|
| DLL span error (span) | within 3% of T/2 | -0.08% to +0.62% | ss_hot | extracted array | tone |
| Lock time from power-up (lock_time) | at most 100 cycles | 30 to 56 cycles | ss_cold | extracted array | tone |
| Span of the first cycle after reset (dll_start) | at most 90% of T/2 | 34.7% to 73.8% | ss_cold | extracted array | tone |
| Span ripple, last 16 cycles (dll_ripple) | at most 1% | under 0.0001% | | extracted array | tone |
| Fundamental, peak (amplitude) | 180 mV to 320 mV | 208.6 mV to 275.5 mV | ff_cold, ss_hot | extracted array | tone |
| HD3 (hd3, and function_typical at tt) | at most -32 dBc | -51.7 dBc to -48.2 dBc | ff_cold | extracted array | tone |
| HD2 (hd2) | at most -26 dBc | -45.1 dBc to -41.9 dBc | ss_cold | extracted array | tone |
| Supply current at tt (supply_current) | at most 2.2 mA | 1.11 mA | tt | extracted array | tone |
| HD3 at tt, stretch (hd3_typical_stretch) | at most -40 dBc | -50.5 dBc | tt | extracted array | tone |
| HD2 at tt, stretch (hd2_typical_stretch) | at most -35 dBc | -43.4 dBc | tt | extracted array | tone |
| Stage rise delay spread, 30 samples at 1.62 V (stretch) | sigma/mean at most 3% | 1.63% | tt | extracted array | stage |
| Stage fall delay spread, 30 samples at 1.62 V (stretch) | sigma/mean at most 3% | 3.38%, missed | tt | extracted array | stage |
| Unit cell current spread, 30 samples at 1.62 V (stretch) | sigma/mean at most 1% | 0.70% | tt | schematic | cell |
| HD3 yield of 1000 model draws (hd3_yield) | at least 99% at -30 dBc | 100% (99th percentile -38.2 dBc to -44.1 dBc) | every corner, 2 samples each | model, sigmas from the extracted array | yield |
| Model against transistors on HD3 (model_hd3) | within 4 dB | -0.75 dB to -0.32 dB | ff_cold | model and extracted array | model |
| Array alone, HD3 (array_hd3) | at most -32 dBc | -53.5 dBc to -50.0 dBc | ff_cold | extracted array | array |
| Controller testbench failures (logic_bench) | 0 | 0 | | RTL and model | logic |
| Controller outputs unknown after reset (logic_reset) | 0 | 0 | | RTL, Icarus | logic |
| Routing violations (flow_violations) | 0 | 0 | | OpenROAD, sky130hd | flow |
| Setup and hold slack, slow corner (flow_setup_slow, flow_hold_slow) | at least 0 | 3.31 ns, 0.60 ns | | OpenROAD, sky130hd | flow |
| Setup and hold slack, fast corner (flow_setup_fast, flow_hold_fast) | at least 0 | 6.48 ns, 0.09 ns | | OpenROAD, sky130hd | flow |

The stage's fall spread misses its stretch row, which gates nothing. Its random term walks the
duty of every tap, and the yield takes it as measured (2.6% to 4.5% in the yield bench's
arrays).

| Corner | Span | Lock | Fundamental | HD3 | HD2 | Model HD3 |
|---|---|---|---|---|---|---|
| tt | +0.36% | 36 cycles | 241.9 mV | -50.5 dBc | -43.4 dBc | -51.0 dBc |
| ss_cold | -0.08% | 56 cycles | 260.2 mV | -51.7 dBc | -42.0 dBc | -52.1 dBc |
| ss_hot | +0.62% | 53 cycles | 275.5 mV | -50.1 dBc | -44.3 dBc | -50.8 dBc |
| ff_cold | +0.43% | 30 cycles | 208.6 mV | -48.2 dBc | -43.1 dBc | -48.9 dBc |
| ff_hot | +0.48% | 32 cycles | 222.4 mV | -48.9 dBc | -45.1 dBc | -49.2 dBc |

![Tone at tt, its spectrum, and the span from power-up at every corner](datasheet_tone.png)

![HD3 and HD2 over the corners, transistors and model, and the fundamental](datasheet_corners.png)

## The model

`model/maksin_model.sv` is a real-number SystemVerilog model that runs in Verilator and Icarus.
Cell k turns on at tap_rise(k) (1 + e) + gate_on(k) + step_on(k) after tap 0's rising edge and
off at d T + tap_fall(k) (1 + e) + gate_off(k) + step_off(k), where e is the span error and d
tap 0's duty. The gate terms place the edge at the cell's on/onb crossing, and the step terms
add the time from that crossing to the ideal step that carries the same charge into out. While
a cell is on it draws its weight plus its output conductance times out's distance from the
level at which the weight was taken. The load follows C dv/dt = (vdd - v)/R - sum of the cell
currents, which the model integrates exactly between events, and HD2, HD3 and HD5 come from the
Fourier integral of the last 16 of 24 cycles.

At each corner the model bench measures every input with short runs through the corner's
models. One ngspice session holds the extracted array with the receiver, detector, pump and
bias, wired as in the top level with out and outn held at their mean level. It trims vc for a
5 ns span, starting from a first guess for the corner's supply and temperature, and records the
tap and gate times at the trim (tap 32 scaled to T/2). It then records the current into out
with every fourth cell selected (four runs) and with no cell selected, and last runs the locked
loop for 20 cycles from a vc near its lock, taken from a table for the corner's supply and
temperature, because on ss_hot the loop removes only about 12% of a span error a cycle. The
span error and tap 0's duty are the mean of the loop's last eight cycles. The unit cell over the range of out, the load from an AC run and the
detector's offset come from their own short decks. The whole circuit then starts from every
node of the loop's last state (out and outn excepted) at a rising clock edge and runs 20
cycles, of which the last 16 are judged.

Every gate toggles whatever the mask, and each gate edge drives a displacement current into out
that nets to almost no charge, so the step terms are read from the charge into out at the quiet
points midway between successive gate crossings. The record with no cell selected is taken off
first, because its quiet intervals still alternate by about 1 uA between even and odd gates. A
cell's step and its overshoot lie within its own quiet interval and the one on either side,
which is why every fourth cell is selected. The step's charge is taken over those three
intervals, with the levels before and after read from the next interval out, and the step time
is where an ideal step carries the same charge. At tt the four-group records agree with runs of
cell 5 alone and cell 16 alone within 0.7 ps, and in those runs the result moves by less than 2
ps when the window is widened to eight intervals on either side. The same window on the sine
mask's own record is far off (cell 5 read +69 ps on and +90 ps off, against -14 ps and -36 ps
alone), because there a cell's neighbours step inside it. Cells outside the mask take the mean
of the mask's cells of their own parity, as for the gate terms. The charge that an unselected
cell leaves (0.002 fC to 0.007 fC a half period in the pulse bench) has no term. At 0.007 fC on
both edges of all 15 unselected cells it would add 19 nA at the third harmonic, against 1.1 uA
in the cells' current at tt, and move HD3 by at most 0.14 dB.

The bench fails unless the loop's and the whole circuit's spans each drift by at most 0.05% of
T/2 (straight-line fit) and vary by at most 0.05% of T/2 peak to peak over the cycles read, and
unless the two spans agree within 0.05% of T/2 over their last eight cycles. It prints the
model's HD3 twice, with every edge term measured: with the loop's span and duty (hd3_dbc,
which row model_hd3 judges) and with the whole circuit's own (circuit_span_hd3_dbc). The HD3
error therefore splits into the error of those two inputs (hd3_input_error_db) and that of the
edge terms (hd3_edge_error_db).

For the yield each of the two samples a corner measures the rise and fall spread of the 32
stages and the spread of the 32 cells in one extracted array with its mismatch, and draws 1000
model instances from them. Each draw adds fresh mismatch to that array's own edges and currents,
so the array's own mismatch counts twice, and it takes the span error at the span row's limit of
+3%, so the yield reads low rather than high. The yield's draws keep the step terms ideal
(zero), because its bench records no current into out.

## Input conditions

The loop locks the span to tap 0's high time, so the clock's duty sets the span error. The
clock duty run of release 0.3 (tt, that release's extracted array, 25 ps step, `doc/runs.md`)
read a span error of -3.35% with HD3 of -44.7 dBc and HD2 of -34.6 dBc at a 48% clock, and
+4.54%, -38.7 dBc and -31.5 dBc at 52%: 1.85% of span for each 1% of duty on the short side
and 2.1% on the long side. With those slopes and this release's spans at 50% duty (+0.49% to
+0.91%, the longest at ff_cold, in the clean-clone run of commit 9bc463f), the span row holds
for a clock duty from about 48.1% to 51.0%. At 51.3% the span row fails. In release 0.3's
model the tone's HD3 and HD2 rows held from 47% to 54% at every corner. The table below is
release 0.3's model records (`make records`, `doc/runs.md`).

| Span error | HD3 at tt (model) | Worst HD3 over the corners (model) |
|---|---|---|
| -3% | -47.5 dBc | -46.7 dBc |
| -1% | -60.0 dBc | -53.6 dBc |
| 0 | -53.3 dBc | -51.4 dBc |
| +1% | -48.0 dBc | -46.5 dBc |
| +3% | -42.3 dBc | -41.1 dBc |

![Model: HD3 against the span error and HD2 against the clock duty at every corner](model_span_duty.png)

## Amplitude settings

The controller's package gives one mask for each setting N from 9 to 19. The table is release
0.3's model records (`make records`, model at the parameters that the model bench measured
at each corner in release 0.3's sign-off run, before mismatch). HD5 is given beside HD3,
because the amplitude of least HD3 can leave HD5 high. The amplitude row is judged at N = 17,
199.8 mV to 260.0 mV in the clean-clone run of commit 9bc463f. Scaled from those figures by
the table's ratios between settings, N = 18 and 19 also stay within the row's 180 mV to
320 mV at every corner. N = 15 fails the amplitude row at ff_cold, and so does every setting
below it.

| N | Mask | Fundamental at tt | Fundamental over corners | HD3 at tt | Worst HD3 | HD5 at tt | Worst HD5 |
|---|---|---|---|---|---|---|---|
| 9 | 0x04A54A40 | 129 mV | 112 mV to 147 mV | -48.6 dBc | -46.7 dBc | -41.1 dBc | -40.2 dBc |
| 10 | 0x092AA920 | 141 mV | 121 mV to 160 mV | -50.2 dBc | -48.6 dBc | -50.1 dBc | -48.9 dBc |
| 11 | 0x82955282 | 137 mV | 118 mV to 155 mV | -47.6 dBc | -42.0 dBc | -53.3 dBc | -52.0 dBc |
| 12 | 0x125AB490 | 165 mV | 143 mV to 188 mV | -49.7 dBc | -48.1 dBc | -47.7 dBc | -46.6 dBc |
| 13 | 0x0A6D6CA0 | 184 mV | 159 mV to 209 mV | -50.2 dBc | -47.9 dBc | -50.4 dBc | -49.6 dBc |
| 14 | 0x8556D542 | 178 mV | 154 mV to 202 mV | -53.8 dBc | -51.7 dBc | -56.6 dBc | -50.6 dBc |
| 15 | 0x12DBB690 | 210 mV | 181 mV to 239 mV | -53.4 dBc | -51.0 dBc | -53.6 dBc | -52.9 dBc |
| 16 | 0x89AEEB22 | 205 mV | 177 mV to 233 mV | -69.0 dBc | -62.0 dBc | -52.0 dBc | -51.0 dBc |
| 17 | 0x0B77DDA0 | 243 mV | 210 mV to 276 mV | -51.0 dBc | -48.9 dBc | -45.6 dBc | -44.8 dBc |
| 18 | 0x46BEFAC4 | 241 mV | 209 mV to 274 mV | -56.7 dBc | -53.9 dBc | -53.5 dBc | -51.8 dBc |
| 19 | 0x26DFF6C8 | 261 mV | 225 mV to 296 mV | -54.8 dBc | -52.6 dBc | -43.8 dBc | -42.6 dBc |

Settings 11, 14 and 16 use tap 1 and tap 31, whose cells add little to the fundamental, so
their fundamental is below that of the setting one lower.

## Jitter

The jitter below is an estimate, not a simulation of noise in the running circuit. ngspice has
no periodic noise analysis and its devices are silent in transient, so each edge's timing error
is estimated from `.noise` at the operating point that the edge passes through, integrated over
the edge's own duration, and the bias rails' noise is carried through the line and the loop
(`benches/jitter_noise.sp`, extracted array, method and terms in `doc/runs.md`).

| Corner | Tone (tap 16) | Worst tap | SNR that it allows |
|---|---|---|---|
| tt | 3.7 ps rms | 6.5 ps rms | 52.6 dB |
| ss_cold | 2.2 ps rms | 3.8 ps rms | 57.3 dB |
| ss_hot | 2.2 ps rms | 3.7 ps rms | 57.3 dB |
| ff_cold | 4.7 ps rms | 8.4 ps rms | 50.6 dB |
| ff_hot | 5.2 ps rms | 9.0 ps rms | 49.8 dB |

Most of it is noise of the starving rails between the loop's bandwidth (about 4 MHz) and the
rails' own pole (about 22 MHz), which every stage shares. Left out are the tap gates and switch
drivers, the amplitude noise of the cells and load, the clock source's own jitter and supply
noise.

## Other runs

| Run | Result | Source |
|---|---|---|
| Triangle mode, tt and ss_hot | 350 mV and 390 mV peak, lowest out 0.61 V on ss_hot, above the cells' 0.45 V | extracted array, `make triangle` |
| Clock held high, then low, for 20 cycles, no reset | relocks to T/2 within 40 cycles at tt, ss_cold and ss_hot, never to 3T/2 | extracted array, `make clock-stop` |
| Whole circuit driven by the controller, N = 9 to 19, triangle, off | each setting's fundamental within 2% of the model's, HD3 -43.6 dBc to -61.4 dBc once settled | extracted array, `make controller-tone` |
| Crossings of the ranges (slow and cold at 1.98 V, fast and hot at 1.62 V, passives against transistors) | every block bench row holds | extracted array and schematic, `make crossings` |

## Area and supply

The drawn array is 476 um by 38.9 um (18497 um2). The supply current in sine mode is 1.47 mA
at tt and 1.64 mA at ff_hot, the most of the five corners, not counting the 20 uA reference
(clean-clone run of commit 9bc463f, whole circuit with the extracted array). Triangle mode,
with every select high, draws more; no recorded run of this release's circuit measured it,
so its current is not given here.

![The drawn tap array, whole and its left end](tap_array_layout.png)

## Sign-off run

The figures that name the clean-clone run of commit 9bc463f are release 0.4.2's, from the run
that the README names (SIGNOFF PASS on the array's configuration, SIGNOFF FAIL on the top
level's). Every other figure on this page that names a sign-off bench (tone, stage, cell,
array, model, yield, logic, flow) is release 0.3's and comes from one clean-clone run of
`.ci/run` on commit 5e5b69d, in which `signoff run signoff/tap_array.toml` and
`signoff run signoff/maksin.toml` both ended SIGNOFF PASS. The model records, the jitter
estimate and the runs under "Other runs" were made outside CI with the commands named, and
`doc/runs.md` keeps their tables. The curves were drawn by `tools/plot_datasheet.py` (tone and
corners) and `tools/model_records.py` (model) from the records of the run on commit 5e5b69d.
