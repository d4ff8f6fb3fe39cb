# Maksin

Maksin is a 100 MHz sine test-tone source for the built-in self-test of an automotive receiver,
on SKY130 at 1.8 V (1.62 V to 1.98 V, -40 C to 125 C). It makes the sine by time-to-analog
synthesis. A line of 32 current-starved inverters is locked by a delay-locked loop to half the
clock period, so its taps are 156.25 ps apart. Each selected tap steers a 40 uA unit current into
a poly load, and with the taps chosen at t(n) = asin(y(n)/A)/(2 pi f) the load voltage follows
a 17-step staircase sine. The 1 pF receiver input and the 800 ohm load smooth the steps. Selecting
every tap gives a triangle. Each cell steers its current to `out` or to a second output
`outn`, so out - outn is a differential tone of twice the swing. The delay line, its tap gates,
unit cells and tap buffers are drawn as one matched array, checked in Magic and netgen and
simulated from its extraction inside the whole circuit at every corner. A real-number
SystemVerilog model, fed by block runs at each corner and compared with the transistors, gives
the mismatch yield from 1000 model draws, and the controller `maksin_ctrl` computes the tap mask
for each amplitude setting and goes through the kit's stock OpenROAD flow. Release 0.4 repairs
the line's load, the steering pair, the bias, the pump's dump node and the detector at their
causes (design review, "Review of release 0.3") and adds `outn`. Release 0.4.1 takes the ratioed
nand out of the tap gate, so every tap reaches its cell's steering pair through two inverters
and the crossing shaper whatever the mask, cancels the charge that the toggling pairs of
unselected cells would put on the outputs, judges every cell's pulse at every corner behind real
slices of the line, and gives the cells' feed headroom at 1.62 V (design review, "Review of
release 0.4"). Release 0.4.2 gives the model a step term for each cell's edges and judges the
model bench's inputs, moves the select OR into the controller (the macro takes `sel[31:0]`),
lets the 31 tap buffers that drive nothing give way to an equal load, runs the tone at a
12.5 ps step, and plans CI as a 2-core schedule (design review, rows 35 to 38).
`doc/datasheet.md` is the datasheet; its tables are still release 0.3's.

```
 clk --[clkrx]--clk0--[dummy]--[slice 0]--tap0--[slice 1]-- ... --[slice 31]--[slice 32]--tap32--[dummy]
                          | stage, tap gate (two inverters, shaper), unit cell, tap load       |
   tap0 --[tap_buffer]--[ref_driver]--ref                  +---> out  <--[sum_load]-- vdd, 1 pF
  tap32 --[tap_buffer]--fb                                 +---> outn <--[sum_load]-- vdd, 1 pF
                    ref, fb --[pfd]-- up, dn --[charge_pump + 1 pF MIM]-- vc --[vcdl_bias]-- vbn, vbp, dump
 iref (20 uA) --[cell_bias]-- icp to the pump, floor current to vcdl_bias, vcas,
                              80 uA into the cells' two reference diodes at the array's ends -- vbias
```

## Results

Every figure below comes from one clean-clone run of `.ci/run` on commit 9bc463f on 2 cores of
this machine (`taskset -c 0,1`, empty HOME, nothing beside the clone; `signoff run` on
`signoff/tap_array.toml` and `signoff/maksin.toml`), in ngspice 45, unless a sentence names
another run. In the whole-circuit benches the array (delay line, tap gates, unit cells, tap
buffers and loads) is the netlist extracted from its layout, with capacitance only, and the
other blocks (clock receiver, detector, charge pump, bias blocks and loads) are their schematics
with estimated wire loads; signoff's own lines call such a run "on the schematic", because not
every block is drawn. The pulse and stage benches run schematic slices with the wire loads of
slice 16 of the extracted array. Typical is tt, 1.8 V, 27 C. The corners are ss at 1.62 V and ff
at 1.98 V, each at -40 C and 125 C with the passives at the matching extreme. Worst figure over
the five corners unless the row is at typical only. The tone bench runs at a 12.5 ps maximum
step from this release, so its spans read up to 0.3% longer than release 0.4.1's 25 ps
figures and its HD3 up to 3 dB worse (`doc/runs.md`, "Time step of the tone bench"). Later
commits change only documents and the pending list.

That run ended SIGNOFF PASS on the array's configuration and SIGNOFF FAIL on the top level's.
Besides the three rows on the pending list (pulse_even, pulse_odd and dump_tracking, each with
three recorded attempts in `doc/failures.md`), hd3_yield was not measured: six of its ten runs
stopped, five on a singular-matrix warning in the first Newton step of a trim run's operating
point on the array without the select OR, and one (ss_cold) on a cell whose output conductance
read -0.04 uS, below what reltol 1e-3 resolves. It is not fixed yet and now stands on the
pending list with its reason (`doc/failures.md`), so the next run of the same circuit ends
SIGNOFF OPEN at best. Only SIGNOFF PASS is signed off, so this release is not.

| Row | Limit | Value | Worst corner | From | Bench |
|---|---|---|---|---|---|
| DLL span error (span) | within 3% | +0.49% to +0.91% | ff_cold | extracted array | tone |
| Lock time (lock_time) | at most 100 cycles | 26 to 55 cycles | ss_hot | extracted array | tone |
| Start span (dll_start) | at most 90% of T/2 | 34.9% to 74.2% | ss_cold | extracted array | tone |
| Span ripple (dll_ripple) | at most 1% | 0.0035% | ss_hot | extracted array | tone |
| Function at typical (function_typical, HD3) | at most -32 dBc | -54.9 dBc | tt | extracted array | tone |
| Fundamental (amplitude) | 180 to 320 mV | 199.8 to 260.0 mV | ff_cold | extracted array | tone |
| HD3 (hd3) | at most -32 dBc | -58.9 to -51.9 dBc | ff_cold | extracted array | tone |
| HD2 (hd2) | at most -26 dBc | -57.4 to -52.3 dBc | ff_cold | extracted array | tone |
| Supply current (supply_current) | at most 2.2 mA | 1.47 mA | tt | extracted array | tone |
| HD3 stretch (hd3_typical_stretch) | at most -40 dBc | -54.9 dBc | tt | extracted array | tone |
| HD2 stretch (hd2_typical_stretch) | at most -35 dBc | -55.5 dBc | tt | extracted array | tone |
| Stage rise spread (stage_rise_mismatch, stretch) | sigma/mean at most 3% | 2.11% | tt, 1.62 V, 30 samples | schematic slices, array wire loads | stage |
| Stage fall spread (stage_fall_mismatch, stretch) | sigma/mean at most 3% | 3.19%, missed | tt, 1.62 V, 30 samples | schematic slices, array wire loads | stage |
| Cell current spread (cell_current_mismatch, stretch) | sigma/mean at most 1% | 0.76% | tt, 1.62 V, 30 samples | schematic | cell |
| HD3 yield (hd3_yield) | at least 99% of 1000 draws at -30 dBc | not measured (100% in the four runs that ended) | | model, sigmas from the extracted array | yield |
| Model against transistors (model_hd3) | within 4 dB | +0.00 to +1.34 dB | ss_hot | model and extracted array | model |
| Array HD3 (array_hd3, array configuration) | at most -32 dBc | -67.0 to -61.8 dBc | ff_cold | extracted array | array |
| Controller testbench (logic_bench) | 0 failures | 0 | | RTL and model, Verilator | logic |
| Reset test (logic_reset) | 0 unknown bits | 0 | | RTL, Icarus | logic |
| Routing (flow_violations) | 0 violations | 0 | | OpenROAD, sky130hd | flow |
| Slack at the flow's slow corner (flow_setup_slow, flow_hold_slow) | at least 0 | 2.10 ns setup, 0.30 ns hold | | OpenROAD, sky130hd, 5% derate | flow |
| Slack at the flow's fast corner (flow_setup_fast, flow_hold_fast) | at least 0 | 6.08 ns setup, 0.11 ns hold | | OpenROAD, sky130hd, 5% derate | flow |

The project's own rows, from the same run:

| Row | Limit | Value | Worst corner | From | Bench |
|---|---|---|---|---|---|
| Floor span (loop_floor_span) | 130% to 280% of T/2 | 165.1% to 211.1% | ss_cold | extracted array | loop |
| Loop gain at lock (loop_gain) | at most 0.5 | 0.12 to 0.44 | ff_cold | extracted array | loop |
| vc at lock (loop_headroom) | at most 1.27 V | 0.65 V to 0.92 V | ss_cold | extracted array | loop |
| Dump node against vc (dump_tracking) | within 10 mV | 13.5 to 58.9 mV, missed, pending | ss_cold | extracted array | loop |
| Pump up against down (pump_match) | within 10% | 3.2% to 4.7% | ss_hot | schematic | charge_pump |
| Detector and pump offset (detector_offset) | within 0.5% of T/2 | -0.44% to +0.21% | ss_cold | schematic, array wire loads | detector |
| Cell current lost at 0.45 V (cell_headroom) | at most 5% | 0.2% to 2.8% | ss_hot | schematic | cell |
| Cell current at 1.62 V against 1.98 V (feed_supply) | within 3% | 1.5% to 2.3% | ss_cold | schematic | cell |
| Gate's share of an even pulse (pulse_even) | within 10 ps | -10.9 to +11.4 ps, missed on ss_cold and ff_hot, pending | ff_hot | schematic slices, array wire loads | pulse |
| Gate's share of an odd pulse (pulse_odd) | within 10 ps | -13.6 to +9.7 ps, missed on ss_hot and ff_hot, pending | ss_hot | schematic slices, array wire loads | pulse |
| Unselected cell's charge over half a period (unselected_charge) | at most 0.05 fC | 0.0017 to 0.0072 fC | ss_hot | schematic slices, array wire loads | pulse |
| Cells' bias settling (bias_settle) | at most 100 ns | 46.0 to 57.8 ns | ss_hot | schematic | cell_timing |
| Pump bias kick on deselection (loop_bias_kick) | at most 1% | 0.021% to 0.064% | ss_hot | schematic | cell_timing |
| Differential fundamental (differential_amplitude) | 360 to 640 mV | 399.3 to 520.2 mV | ff_cold | extracted array | tone |
| Differential HD3 (differential_hd3) | at most -32 dBc | -57.7 to -51.9 dBc | ff_cold | extracted array | tone |
| Differential HD2 (differential_hd2) | at most -26 dBc | -71.3 to -58.4 dBc | ff_cold | extracted array | tone |
| Tap time change, sine mask against every tap (tap_change, array configuration) | at most 1 ps | 0.011 to 0.036 ps | ss_hot | extracted array | array |
| Tone left on out with no cell selected (off_fundamental, array configuration) | at most 0.5 mV | 0.052 to 0.087 mV | ff_hot | extracted array | array |
| Tone left on out - outn with no cell selected (off_differential_fundamental, array configuration) | at most 0.5 mV | 0.080 to 0.141 mV | ff_cold | extracted array | array |

The supply current at ff_hot is 1.64 mA, the most of the five corners.

The pulse rows take each cell's pulse as its charge over a period over its full current, less
its tap's high time (even) or low time (odd) read behind the gate's first inverter. That
inverter's threshold moves about 100 mV over the corners whatever its ratio, which on the tap's
slow edges is worth up to 37 ps at the locked corners and 64 ps at sf; the pulse bench prints it
apart, beside the receiver's and the line's shares and each pulse less T/2, because the duty
corrector of the next release senses tap 0 behind the same inverter. What is left misses by up
to 3.6 ps when hot and on ss_cold (design review, row 31). The span now locks 0.49% to 0.91%
long, which the 25 ps step of release 0.4.1 had read 0.26% to 0.80%; the duty corrector of the
next release is where that goes. The stage's fall spread misses its stretch row, as before.

The array is 476 um by 38.9 um (18497 um2, `tap_array.area_um2` of the run) with about 2190 fF
of extracted wiring capacitance. It passes Magic's full DRC and the kit's KLayout deck, and
netgen matches its 917 devices (878 transistors, 31 MIM capacitors and the cells' resistors)
and its ports to `cells/tap_array.sp`. Magic gives each overlap dummy's two shorted ends the
whole output net's diffusion area, so the extracted out and outn carry about 29 um2 of junction
more than is drawn; this adds a little capacitance to the outputs in every extracted run.

The model bench measures the model's inputs at each corner in one ngspice session on the
extracted array (its trim, the tap and gate edges, the step records with every fourth cell
selected, and a locked loop of receiver, array, detector and pump), with the unit cell and the
load in short decks of their own. The model now has a step term for each cell's on and off
edges, the time from its on/onb crossing to the ideal step that carries the same charge into
out (datasheet, "The model"); every edge term is measured. The bench starts the whole circuit
from every node of the loop's last state with four start cycles, and fails before it prints if
either span drifts or spans more than 0.05% of T/2 over its last 8 cycles or if the two spans
differ by more than 0.05%. It runs the model a second time at the whole circuit's own span and
duty, so the HD3 difference splits into input error and edge-term error:

| Corner | Model HD3 (dBc) | Transistors (dBc) | model_hd3 (dB) | Of it, span and duty (dB) | Loop against circuit span (% of T/2) | Processor time (s) |
|---|---|---|---|---|---|---|
| tt | -54.14 | -54.62 | +0.49 | +0.22 | +0.031 | 777 |
| ss_cold | -57.80 | -58.25 | +0.46 | +0.11 | +0.009 | 815 |
| ss_hot | -57.71 | -59.05 | +1.34 | -0.00 | -0.001 | 789 |
| ff_cold | -51.92 | -51.92 | +0.00 | -0.01 | -0.001 | 793 |
| ff_hot | -52.46 | -52.80 | +0.34 | -0.02 | -0.003 | 692 |

The processor time is that of the bench's decks at each corner (`processor_time.txt` of its run
folder); the 12.5 ps step of the loop and the whole circuit makes it about 13 minutes a corner.

The yield bench reads the stage and cell spreads from one extracted array with its mismatch in
each sample, trims its line within 0.25% of T/2, and draws 1000 model instances from them.
Six planted faults, each a patch that CI applies to a copy, were all caught in that run: the
degeneration resistor ten times short (loop_gain), the charge pump's up switch ten times wide
(detector_offset), the pump's current mirrored from the cells' bias (loop_bias_kick), the
overlap dummies gated by the wrong phase (unselected_charge), the tap index of the mask function
one tap late (logic_bench), and odd slices drawn with the even slices' on/onb wiring (LVS of the
array).

![The drawn tap array, whole and its left end](doc/tap_array_layout.png)

## Using it

On a fresh machine of this project's kind (Debian with make, GNU patch, Python 3 with its venv
module, g++, ngspice 45, Magic, netgen, KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT` and `signoff` on the
path; `make test` needs every one of them, and network access to PyPI for `build/venv`):

```
make tone     # the whole circuit at typical with the extracted array, 130 cycles at 12.5 ps, about 21 minutes
make test     # what CI runs: the Python, RTL and model tests, the array's GDS, then signoff run on both configurations, 150 minutes on 2 cores
```

`make gds` writes `build/gds/tap_array.gds` from `layout/tap_array.py`, and `make blocks` runs
the stage, loop, cell, cell-timing, pulse, charge-pump and detector benches at typical.
`make model-bin` builds the model's Verilator runner, which the model and yield benches call,
and `make rtl-test`, `make model-test`, `make logic-bench` and `make flow` run the controller's
and the model's own tests, the logic bench and the OpenROAD flow. `make crossings`,
`make clock-stop`, `make triangle`, `make duty`, `make skew` (the detector and pulse benches at
sf and fs), `make controller-tone` and `make records` (model records from the last sign-off run)
are runs outside CI whose results are in `doc/runs.md`. Python packages (numpy, pytest,
matplotlib, klayout) go into `build/venv`, which `make venv` creates and every target puts first
on PATH.

The project needs the sign-off command `signoff`, which is installed on the machine and not part
of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off.
`signoff/pending`, which CI prints, lists what is not met yet with its figure.

CI (`.ci/run`) installs make, patch, g++ and python3-venv by apt where they are missing, creates
`build/venv` with numpy, pytest, matplotlib and klayout from PyPI, checks that ngspice, signoff,
Magic, netgen, KLayout, Verilator, Icarus, Yosys, OpenROAD, OpenROAD-flow-scripts and the PDK
are present, and runs `make test`. On every exit, failed or not, it prints its wall time and the
processor time of everything it ran.

The clean-clone run named above ran on 2 cores (`taskset -c 0,1`) and took 150 minutes of wall
time (8994 s) and 294 processor-minutes, and exited with status 2 (the top level's SIGNOFF FAIL), against the 100 minutes aimed at and CI's 120. The ledger
below is the wall time of each bench's run folders in that run; with never more runs than the
2 cores, it is each bench's processor time:

| Bench | Runs | Minutes (sum of run folders' wall time) |
|---|---|---|
| tone (12.5 ps step) | 5 | 120.8 |
| model | 5 | 64.6 |
| yield | 10 | 47.1 |
| array | 5 | 14.7 |
| loop | 5 | 7.2 |
| pulse | 5 | 4.1 |
| detector | 5 | 3.1 |
| flow | 1 | 2.9 |
| stage | 30 | 2.1 |
| cell_timing | 5 | 1.5 |
| cell, charge_pump, logic | 41 | 0.9 |
| sum | | 268.9 |

The faults' reruns, the builds, DRC, LVS, extraction and the tests come on top (the setup and
the array's configuration took 12 minutes of wall time before the top level's runs began).
The tone runs went first, two at a time, and took three rounds (09:07 to 10:24, 77 minutes).
What holds the run up: the tone at 12.5 ps (19.5 to 35 minutes a run, where 25 ps had taken
about 16 at tt on the cut netlist), the model bench's loop and whole circuit at the same step
(13 minutes a corner), and the yield bench, whose cell operating points on ss_cold fell back to
source stepping on every cell (15 and 8.5 minutes for its two ss_cold runs, 1 to 2 minutes
elsewhere). The device cuts of this release (1318 to 1058 transistors in the tone netlist), the
trims from a first guess, the short stage line and the model bench's single session took
about 130 processor-minutes out, and the 12.5 ps step put most of it back. Meeting 100 minutes
on 2 cores at 12.5 ps needs the tone itself cheaper, for example a leaner detector and
receiver, or the model bench's whole circuit shortened further.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| clk | in | 100 MHz square clock, 50% duty (the span follows the high time) |
| iref | in | 20 uA reference current, sunk to vss inside. Every figure holds at 20 uA; the fundamental follows iref in proportion, so at ff_cold an iref 10% low (18 uA) fails the amplitude row |
| rst | in | high for at least two cycles after power-up; pulls vc to vdd and holds the starving rails at full current |
| sel[31:0] | in | static, one select a unit cell: the tap mask (0x0B77DDA0 for the sine), or every bit high for the triangle |
| out | out | tone, about 270 mV below vdd on average, into the 1 pF receiver input |
| outn | out | complement of out: each cell's current when not steered to out, through its own sum_load, into 1 pF |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1; `maksin.sp`, `tap_slice.sp` and `tap_array.sp` are the levels above the leaf cells |
| `rtl/` | the controller `maksin_ctrl` and its package with the mask function, their tests |
| `model/` | the real-number model `maksin_model`, its runner for the benches, and its tests |
| `layout/` | the klayout.db script that draws the array, and the script of its picture |
| `benches/` | ngspice decks: `tone` (whole circuit), `array`, `stage`, `loop`, `cell`, `charge_pump`, `detector`, the model's block decks in `model/`, the model and yield bench scripts, the logic bench in `logic/`, and the decks run outside CI |
| `flow/` | the controller's OpenROAD flow on sky130hd and the reader of its reports |
| `signoff/` | the locked limits, the two configurations with the project's own rows and faults, and the pending list |
| `tools/` | the error-budget model, the model records and the plot scripts |
| `tests/` | tests of the measurement scripts and the budget model; planted faults |
| `doc/` | datasheet, design review, error budget, runs outside CI, design failures, figures |
