# Runs outside CI

These runs are longer than CI allows or judge behaviour that no row of the specification
covers. Each was run once with the command named, and its result is written down whether it
passed or not. Unless a section says otherwise, the whole circuit and the block benches use the
extracted array of this release with the other blocks on the schematic.

## Time step of the tone bench

The locked span on ss_cold is the figure that moves most with the step, so the step was chosen
there, at reltol 1e-3. The aim was a step whose half moves the span by less than 0.1% and HD3 by
less than 0.5 dB.

| Circuit | Step | Wall time | Span | HD3 (dBc) | HD2 (dBc) |
|---|---|---|---|---|---|
| schematic array, pump fixed, release 0.2 before the drawing | 50 ps | 684 s | -1.47% | -56.7 | -44.1 |
| same | 25 ps | 970 s | -0.69% | -57.8 | -44.0 |
| same | 12.5 ps | 1626 s | -0.74% | -58.2 | -44.7 |
| schematic array with the inverter nmos at 1/0.3 um | 25 ps | 1127 s | -1.29% | -59.2 | -43.8 |
| same | 12.5 ps | 2122 s | -0.96% | -59.7 | -43.8 |
| extracted array, this release | 25 ps | about 2100 s | -0.084% | -51.7 | -41.9 |
| same | 12.5 ps | about 4100 s | -0.080% | -51.8 | -42.3 |

On the circuit of this release, with the extracted array, halving 25 ps moved the span by
0.004% and HD3 by 0.1 dB, within the aim, so the tone bench runs at 25 ps. The 25 ps run is the
sign-off run's ss_cold tone, and the 12.5 ps run is the same deck with the step halved
(`signoff sim signoff/maksin.toml tone --corner ss_cold`, step edited in a copy). On the second
schematic circuit halving had moved the span by 0.33%, so the check belongs to each state of
the circuit, not to the step alone. Wall times are from a shared machine with 4 to 15 jobs on 8
cores. A 50 ps step read the span about 0.8% shorter than 25 ps, which is why the first
release's CI figure sat near the limit.

## Crossings of the ranges

`make crossings` runs the stage, loop, cell, charge-pump and detector benches, without
mismatch, at four corners that the locked ones leave out: slow and cold at 1.98 V, fast and hot
at 1.62 V, and the passives against the transistors (ss at 1.62 V and -40 C with res and cap
low, ff at 1.98 V and 125 C with res and cap high).

| Figure | ss_cold, 1.98 V | ff_hot, 1.62 V | ss_cold, passives low | ff_hot, passives high | Row |
|---|---|---|---|---|---|
| floor span (% of T/2) | 177.3 | 149.5 | 206.9 | 161.5 | 130 to 280 |
| span at vc = vdd (% of T/2) | 49.5 | 55.5 | 78.2 | 42.1 | none |
| vc at lock (V) | 0.820 | 0.647 | 0.873 | 0.651 | at most 1.27 |
| loop gain at lock | 0.258 | 0.272 | 0.220 | 0.248 | at most 0.5 |
| pump up against down (%) | 3.37 | 4.32 | 3.21 | 4.47 | at most 10 |
| detector offset (% of T/2) | +0.21 | +0.17 | -0.30 | +0.20 | within 1 |
| stage rise, fall delay at the corner's supply (ps) | 167.5, 142.1 | 129.6, 180.3 | 171.8, 139.7 | 129.7, 180.0 | none |
| unit current (uA) | 40.55 | 39.49 | 40.23 | 39.68 | none |
| cell current lost at 0.45 V (%) | 0.31 | 2.04 | 0.27 | 1.86 | at most 5 |

Every block works at the crossings and every project row holds. The stage's rise and fall part
most at the crossings of process and supply: 25 ps one way when slow and cold at 1.98 V and
51 ps the other way when fast and hot at 1.62 V, against 25 ps in the budget for the duty of a
tap. That asymmetry alternates from tap to tap and makes HD2 only. The stage bench's four-run
trim left the span 2.7% off at ff_hot and 1.62 V, and its delays are scaled to T/2, so the
figures hold. The run used `signoff sim benches/outside_ci.toml ... --samples 0` (no mismatch).

## Clock stopped and restarted without rst

`make clock-stop` runs the whole circuit for 1.9 us. The loop locks, the clock is held high from
602 ns to 802 ns (20 cycles), runs again, is held low from 1207 ns to 1407 ns, and runs again.
rst is not asserted after power-up. A relock on 3T/2 would read as a span of 50%, because the
tap 32 edge that follows a tap 0 edge would then belong to the cycle before.

The run was made on this release's circuit (extracted array, KLU solver, 50 ps step) at tt,
ss_cold and ss_hot with `make clock-stop`:

| When | tt | ss_cold | ss_hot |
|---|---|---|---|
| before the stop | 100.5 | 97.3 | 98.9 |
| 10 cycles after the high stop | 162.3 | 162.4 | 160.5 |
| 20 cycles after the high stop | 102.6 | 103.9 | 110.1 |
| 40 cycles after the high stop | 100.5 | 100.1 | 101.1 |
| 10 cycles after the low stop | 100.5 | 100.1 | 100.8 |
| 20 cycles after the low stop | 100.5 | 100.0 | 100.6 |
| 40 cycles after the low stop | 100.5 | 100.0 | 100.3 |
| vc at the end of the high stop (V) | under 1e-6 | under 1e-6 | under 1e-6 |

The spans are in % of T/2, measured on the first cycle after the time named. With the clock held
high, the down flip-flop stays set and vc falls to 0 V, so the line sits at its floor span. When
the clock returns, the detector sees ref before fb, and the loop pulls the span back to T/2
within 40 cycles at every corner, never to 3T/2 (which would read 50%). With the clock held low
neither flip-flop is set, and the span barely moves. The spans before the stop read 97% to
101% because this bench's 50 ps step is coarser than the tone bench's 25 ps, which is all that
this run needs. The first release's run at tt on the schematic had read 140% ten cycles after
the high stop; the extracted line's floor span is longer (162% to 207% of T/2 in the loop
bench).

## Triangle mode

`make triangle` runs the tone bench with `tri` high, so all 32 cells switch. signoff sim then
reports HD3 as missed, because the rows judge a sine, which is expected.

| Figure | tt | ss_hot |
|---|---|---|
| span error | +0.56% | +0.67% |
| lock | 37 cycles | 54 cycles |
| fundamental | 350.3 mV peak | 389.8 mV peak |
| HD3 | -24.4 dBc | -26.4 dBc |
| HD2 | -42.9 dBc | -31.3 dBc |
| supply current | 1.75 mA | 1.74 mA |
| lowest `out`, last 16 cycles | 0.915 V | 0.611 V |

The triangle has rounded corners from the output pole (figure below), and the pole smooths the
ideal triangle's HD3 of -19.1 dBc. On ss_hot, where the load is 19% high, `out` falls to
0.61 V, still above the 0.45 V down to which a cell keeps its current within 2.7% (row
cell_headroom on ss_hot). Its HD2 of -31.3 dBc comes from the bottom of the swing, where the
cells lose some current. The run was `make triangle` on the extracted array.

![Tone and triangle at tt, and the span from power-up](tone_tt.png)

The figure was drawn by `tools/plot_tone.py` from the tone bench's record at tt in the sign-off
run and the triangle run at tt above (extracted array). Its span trace pairs each tap 0 edge
with the next tap 32 edge, so its first two points, during the supply ramp, are not spans.

## Clock duty

`make duty` runs the tone bench at tt with a 48% and a 52% clock. It has not been run in this
release and is on the pending list. By the plan, a 1% duty error at tap 0 is a 2% span error.

## Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter
of the tone is an estimate from small-signal `.noise` runs at operating points
(`benches/jitter_noise.sp`, run with `signoff sim benches/outside_ci.toml jitter_noise` on the
extracted array with the other blocks on their schematics). For each edge of a delay stage and of
the clock receiver, `.noise` gives the driving device's noise current with the node held at
mid-swing and the input at the level that it has at that moment in a transient of the locked
line. That current is integrated over the time the edge takes to reach mid-swing, and the charge
over the current is the edge's timing error. Stage errors add in power along the line. The noise
of the bias rails, common to every stage, adds linearly over the 5 ns span, and the charge
pump's noise during the detector's pulses moves the span. The loop, sampled once a cycle with
its measured gain K, removes both only below its bandwidth of a few MHz. Flicker noise is
counted from 10 kHz.

| Figure (fs rms) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| one stage, rise and fall | 381 | 187 | 274 | 414 | 530 |
| line, tap 31, stages only | 2348 | 1112 | 1623 | 2676 | 3355 |
| bias rails, over the span | 5819 | 3481 | 3122 | 7625 | 8080 |
| clock receiver | 48 | 63 | 74 | 40 | 56 |
| charge pump | 894 | 753 | 782 | 948 | 998 |
| worst tap, total | 6509 | 3838 | 3696 | 8364 | 9041 |
| tone (tap 16) | 3715 | 2162 | 2164 | 4714 | 5160 |
| SNR that the tone's jitter allows (dB) | 52.6 | 57.3 | 57.3 | 50.6 | 49.8 |

The bias rails dominate. At 10 MHz at tt about half of their noise comes from the floor-current
path, a quarter from the vbp diode and a quarter from the converter and its resistor, between
the loop's corner (about 4 MHz) and the rails' own pole (about 22 MHz). The rails are taken as
fully correlated, so the bias figure may be up to 1.4 times high. Left out are the tap gates and
switch drivers after each tap, the amplitude noise of the unit cells and the load, the clock
source's own jitter, supply noise, and the poly resistors' flicker noise, which the kit does not
model. The receiver's first inverter is scaled from its second by their width ratio, because its
output node is internal. A res_high_po leg of the load gave 3.19 pA/sqrt(Hz) at tt, which is
sqrt(4kT/R), so the poly resistors do make thermal noise here. No mismatch samples were run.
