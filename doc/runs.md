# Runs outside CI

These runs are longer than CI allows or judge behaviour that no row of the specification
covers. Each was run once with the command named, and its result is written down whether it
passed or not. Each section names the release whose circuit it ran. The whole circuit and the
block benches use the extracted array of that release with the other blocks on the schematic,
unless the section says otherwise. A section of an older release stays until its run is
repeated on a newer circuit.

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
| extracted array, release 0.3 | 25 ps | about 2100 s | -0.084% | -51.7 | -41.9 |
| same | 12.5 ps | about 4100 s | -0.080% | -51.8 | -42.3 |
| extracted array, release 0.4.1 (commit 9076847) | 25 ps | about 1340 s | +0.259% | -60.9 | -52.0 |
| same, trtol 1 in place of 7 | 25 ps | 1318 s | +0.239% | -61.6 | -53.4 |
| same | 12.5 ps | 2271 s | +0.554% | -57.2 | -53.2 |
| same | 6.25 ps | 2809 s | +0.554% | -57.2 | -53.2 |

On the circuit of release 0.4.1 halving 25 ps moved the ss_cold span by 0.29% of T/2 and HD3
by 3.7 dB, while halving 12.5 ps moved neither (0.0002% and 0.01 dB), so from release 0.4.2
the tone bench runs at 12.5 ps. Tightening the truncation-error control (trtol 1) at 25 ps left
the span where 25 ps put it, so the error is not one that the step control sees. The 25 ps
figures are the ss_cold tone of the clean-clone run of 8c7d4dd (the same circuit), the others
are `signoff sim signoff/maksin.toml tone --corner ss_cold` on copies with the step or the
option edited, with wall times from `time` on a machine running four to eight jobs. The
review of release 0.4 had read 0.471% and 0.564% at 25 ps and 12.5 ps on ss_cold, so the
12.5 ps figure held while the circuit changed and the 25 ps figure moved.

On the circuit of release 0.3, with the extracted array, halving 25 ps moved the span by
0.004% and HD3 by 0.1 dB, within the aim, so the tone bench ran at 25 ps up to release 0.4.1. The 25 ps run is the
sign-off run's ss_cold tone, and the 12.5 ps run is the same deck with the step halved
(`signoff sim signoff/maksin.toml tone --corner ss_cold`, step edited in a copy). On the second
schematic circuit halving had moved the span by 0.33%, so the check belongs to each state of
the circuit, not to the step alone. Wall times are from a shared machine with 4 to 15 jobs on 8
cores. A 50 ps step read the span about 0.8% shorter than 25 ps, which is why the first
release's CI figure sat near the limit.

## Detector at process skew (release 0.4)

`make skew` runs the detector bench at sf and fs, 1.8 V and 27 C, where nmos and pmos move
apart (`signoff sim benches/outside_ci.toml detector --corner sf,fs`, release 0.4 circuit). The
bench times each tap where its own gate's inverter switches. In release 0.3 the same bench,
reading the taps at vdd/2, gave +1.61% at sf and -0.79% at fs.

| Figure | sf | fs | Row |
|---|---|---|---|
| span offset (% of T/2) | +0.35 | -0.04 | within 0.5 |
| buffers (ps, ref side later) | 34.4 | 21.1 | none |
| detector (ps) | -42.0 | -40.2 | none |
| pump (ps) | 25.1 | 17.2 | none |
| vc at lock (V) | 0.711 | 0.746 | none |

## Cell pulses at process skew (release 0.4.1)

`make skew` also runs the pulse bench at sf and fs, 1.8 V and 27 C
(`signoff sim benches/outside_ci.toml pulse --corner sf,fs`, commit 3055efa, schematic slices
with the extracted array's wire loads). The gate's share holds there. The first inverter's
threshold term, the time between the tap's high time at vdd/2 and the same time read behind
that inverter, is 63.5 ps at sf and -51.3 ps at fs, because a threshold far from vdd/2 meets
the tap's slow edges; the duty corrector of the next release senses behind the same inverter.

| Figure (ps) | sf | fs | Row |
|---|---|---|---|
| gate's share, even cells (worst) | +2.4 | +3.9 | within 10 |
| gate's share, odd cells (worst) | -3.5 | -4.6 | within 10 |
| pulse less T/2, even (worst) | +62.0 | -52.2 | none |
| pulse less T/2, odd (worst) | -49.4 | +14.2 | none |
| receiver's share (clk0 high less T/2) | +11.1 | +0.3 | none |
| line's share, even (worst) | -15.4 | -5.4 | none |
| line's share, odd (worst) | +6.7 | -33.8 | none |
| first inverter's threshold term, even | +63.5 | -51.3 | none |
| unselected cell's charge (fC) | 0.0015 | 0.0021 | at most 0.05 |

## Setting steps with the tap gate of release 0.4.1

`make controller-tone` on commit 663dd7d (the tap gate without the nand, the shielded tri rail,
the feed's wide pmos pair before its cascode of commit 023a54c; extracted array, tt), read as in
the section below. Every gate now toggles whatever the mask, and the tri rail no longer couples
into vbn and vbp, so triangle and off move the span no more than a step of N does.

| Step | Span, last 4 cycles | Span, worst from the third cycle | Fundamental (mV) | HD2 (dBc) | HD3 (dBc) | Supply (mA) |
|---|---|---|---|---|---|---|
| N 17, while locking | +0.71% | | 237.4 | -54.5 | -54.9 | 1.514 |
| N 9 | +0.71% | +0.72% | 126.9 | -68.9 | -51.4 | 1.183 |
| N 10 | +0.70% | +0.75% | 137.8 | -51.8 | -54.4 | 1.225 |
| N 11 | +0.71% | +0.72% | 134.1 | -46.7 | -50.3 | 1.267 |
| N 12 | +0.71% | +0.74% | 162.2 | -57.0 | -53.6 | 1.308 |
| N 13 | +0.75% | +0.76% | 180.5 | -58.0 | -55.1 | 1.349 |
| N 14 | +0.68% | +0.74% | 174.6 | -53.5 | -66.0 | 1.391 |
| N 15 | +0.72% | +0.72% | 205.9 | -62.8 | -57.9 | 1.433 |
| N 16 | +0.72% | +0.75% | 201.0 | -66.1 | -57.4 | 1.474 |
| N 17 | +0.71% | +0.72% | 237.7 | -54.5 | -54.8 | 1.516 |
| N 18 | +0.68% | +0.73% | 236.5 | -58.9 | -68.1 | 1.557 |
| N 19 | +0.70% | +0.70% | 255.1 | -55.4 | -61.6 | 1.598 |
| triangle | +0.70% | +0.78% | 345.2 | -43.2 | -25.3 | 2.137 |
| off | +0.68% | +0.70% | 0.207 | | | 0.809 |

From its third cycle every step, triangle and off included, keeps the span within 0.8% of T/2,
all of it the loop's own offset of about +0.7% that the duty corrector of the next release is
to remove. Off mode leaves 0.21 mV of tone on out in the whole circuit. The supply is higher
than in release 0.4 (1.52 mA against 1.37 mA at N = 17): the unselected cells' gates now
toggle and each gate's second inverter is 3.5 times its first. How the 0.15 mA splits between
the two was not measured.

## Setting steps with the split bias (release 0.4)

`make controller-tone` on the release 0.4 circuit (extracted array, tt), the same run as the
table below with the pump and floor on their own branch of the reference and the cells' bias on
its own. The third-cycle figure is the largest span error from the third cycle after each step
to the end of the step. Release 0.3 moved the span by +2.5% to +7% for about six cycles at
each step, +29% for triangle and -34% for off.

| Step | Span, last 4 cycles | Span, worst from the third cycle | Fundamental (mV) | HD3 (dBc) |
|---|---|---|---|---|
| N 17, while locking | +0.72% | | 232.4 | -53.2 |
| N 9 | +0.73% | +0.74% | 124.2 | -50.4 |
| N 10 | +0.67% | +0.68% | 134.9 | -52.5 |
| N 11 | +0.74% | +0.74% | 131.1 | -46.6 |
| N 12 | +0.74% | +0.75% | 158.7 | -52.4 |
| N 13 | +0.73% | +0.76% | 176.6 | -51.3 |
| N 14 | +0.79% | +0.86% | 170.8 | -58.8 |
| N 15 | +0.66% | +0.69% | 201.6 | -57.9 |
| N 16 | +0.65% | +0.67% | 196.9 | -57.3 |
| N 17 | +0.73% | +0.73% | 232.7 | -53.2 |
| N 18 | +0.66% | +0.68% | 231.6 | -65.9 |
| N 19 | +0.66% | +0.69% | 249.8 | -59.1 |
| triangle | +0.18% | -1.28% | 341.1 | -24.9 |
| off | +0.39% | -2.26% | 0.0 | |

Every step of N keeps the span within 1% of T/2 from its third cycle, at the loop's own offset
of about +0.7%. Triangle and off still move it by 1.5% and 2.7% at the third cycle, over the
1% aimed at; the supply current changes most there (2.05 mA in triangle, 0.59 mA off, against
1.37 mA at N = 17), and the cause is not yet found.

## Array with resistance extracted (release 0.4)

`make array-rc` runs the array bench and a bench of the unit currents (one cell selected at a
time, the line at rest) on the array extracted with capacitance only and then with resistance
as well, at tt (release 0.4 layout, rails with ports at both ends).

| Figure | Capacitance only | Resistance and capacitance |
|---|---|---|
| mean unit current | 39.86 uA | 39.93 uA |
| unit current spread, sigma | 0.00% | 0.59% |
| unit current range | 0.00% | 1.98% |
| array HD3, HD2 | -58.3 dBc, -63.5 dBc | the transient did not finish in the session of release 0.4 |

## Crossings of the ranges (release 0.3)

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

## Clock stopped and restarted without rst (release 0.3)

`make clock-stop` runs the whole circuit for 1.9 us. The loop locks, the clock is held high from
602 ns to 802 ns (20 cycles), runs again, is held low from 1207 ns to 1407 ns, and runs again.
rst is not asserted after power-up. A relock on 3T/2 would read as a span of 50%, because the
tap 32 edge that follows a tap 0 edge would then belong to the cycle before.

The run was made on the circuit of release 0.3 (extracted array, KLU solver, 50 ps step) at tt,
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

## Triangle mode (release 0.3)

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

## Clock duty (release 0.3)

`make duty` runs the tone bench at tt with a 48% and a 52% clock (extracted array, KLU solver,
25 ps step). The loop locks the span to tap 0's high time, so the span follows the duty.

| Clock duty | Span error | HD3 (dBc) | HD2 (dBc) | Fundamental | Model HD3 / HD2 (dBc) |
|---|---|---|---|---|---|
| 48% | -3.35% | -44.7 | -34.6 | 245.2 mV | -44.9 / -32.4 |
| 50% (sign-off run) | +0.36% | -50.5 | -43.4 | 241.9 mV | -51.0 / -55.6 |
| 52% | +4.54% | -38.7 | -31.5 | 236.9 mV | -39.8 / -34.0 |

Both runs lock (ripple under 0.0001%), but outside the span row's 3%, so signoff sim prints
their lock time as not measured. A 1% duty error moves the span by 1.85% on the short side and
2.1% on the long side, a little less than the 2% of an ideal receiver, so the span row holds
for a clock duty from about 48.2% to 51.3%. HD3 and HD2 still meet their rows at 48% and 52%.
The model column comes from `make records` on the model bench's parameters at tt, with tap 0's
duty and the span moved by the clock's duty. The model has no term for the steering pair's
unequal pulse lengths, which is why its HD2 at 50% reads 12 dB below the transistors'.

## Model records (release 0.3)

`make records` runs the real-number model (`model/maksin_model.sv`, built by Verilator) on the
parameters that the model bench measured at each corner in the sign-off run of release 0.3 (the extracted array's
tap and cell edges at its trim, the unit cell, the load, and the span error of the short locked
loop), and changes one input at a time. The model agrees with the transistors within 0.8 dB on
HD3 at every corner (row model_hd3), and it has no term for the steering pair's unequal pulse
lengths, so its HD2 reads about 10 dB below the transistors'. The figures below are from the
model alone, and they are before any mismatch.

HD3 / HD2 (dBc) against the span error (%), mask 0x0B77DDA0:

| span error | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| -3.0 | -47.5 / -55.6 | -46.7 / -58.4 | -47.5 / -53.0 | -47.6 / -53.6 | -48.2 / -55.7 |
| -2.0 | -52.9 / -55.6 | -50.4 / -57.7 | -52.0 / -53.3 | -53.8 / -53.5 | -55.0 / -55.7 |
| -1.0 | -60.0 / -55.6 | -53.6 / -57.0 | -57.1 / -53.5 | -59.9 / -53.3 | -64.3 / -55.7 |
| -0.5 | -57.2 / -55.6 | -53.3 / -56.7 | -56.4 / -53.6 | -55.2 / -53.2 | -56.5 / -55.7 |
| +0.0 | -53.3 / -55.6 | -51.7 / -56.4 | -53.8 / -53.8 | -51.4 / -53.2 | -52.0 / -55.7 |
| +0.5 | -50.3 / -55.6 | -49.8 / -56.1 | -51.2 / -53.9 | -48.6 / -53.1 | -49.1 / -55.7 |
| +1.0 | -48.0 / -55.5 | -48.0 / -55.8 | -49.0 / -54.1 | -46.5 / -53.0 | -46.9 / -55.6 |
| +2.0 | -44.7 / -55.5 | -45.1 / -55.2 | -45.7 / -54.3 | -43.4 / -52.8 | -43.8 / -55.6 |
| +3.0 | -42.3 / -55.4 | -42.8 / -54.7 | -43.3 / -54.6 | -41.1 / -52.6 | -41.5 / -55.5 |

HD3 / HD2 (dBc) against the clock duty, mask 0x0B77DDA0:

| clock duty | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 46% | -37.3 / -25.9 | -36.7 / -26.3 | -38.3 / -26.2 | -36.8 / -25.5 | -37.4 / -25.7 |
| 47% | -40.2 / -28.6 | -39.3 / -29.2 | -41.3 / -28.8 | -39.9 / -28.3 | -40.5 / -28.4 |
| 48% | -44.9 / -32.4 | -43.1 / -33.1 | -46.0 / -32.4 | -44.9 / -32.1 | -45.7 / -32.2 |
| 49% | -55.3 / -38.6 | -49.6 / -40.0 | -55.2 / -38.1 | -57.5 / -38.5 | -60.8 / -38.3 |
| 50% | -51.0 / -55.6 | -52.1 / -56.4 | -50.8 / -53.9 | -48.9 / -53.1 | -49.2 / -55.7 |
| 51% | -43.6 / -39.7 | -44.9 / -38.7 | -44.1 / -41.7 | -42.1 / -38.7 | -42.4 / -39.5 |
| 52% | -39.8 / -34.0 | -40.7 / -33.5 | -40.5 / -35.3 | -38.6 / -33.3 | -38.9 / -33.8 |
| 53% | -37.4 / -30.9 | -38.1 / -30.6 | -38.1 / -31.9 | -36.2 / -30.2 | -36.6 / -30.7 |
| 54% | -35.7 / -28.8 | -36.3 / -28.5 | -36.5 / -29.7 | -34.6 / -28.2 | -35.0 / -28.6 |

Fundamental, HD3 / HD5 (dBc) of every amplitude setting:

| N | mask | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 9 | 0x04A54A40 | 129 mV, -48.6 / -41.1 | 139 mV, -50.8 / -40.6 | 147 mV, -48.7 / -41.7 | 112 mV, -46.7 / -40.2 | 119 mV, -46.9 / -40.9 |
| 10 | 0x092AA920 | 141 mV, -50.2 / -50.1 | 151 mV, -49.0 / -50.0 | 160 mV, -49.7 / -50.3 | 121 mV, -48.6 / -48.9 | 129 mV, -49.2 / -49.4 |
| 11 | 0x82955282 | 137 mV, -47.6 / -53.3 | 147 mV, -42.0 / -52.0 | 155 mV, -45.3 / -52.7 | 118 mV, -48.2 / -52.5 | 126 mV, -52.1 / -53.3 |
| 12 | 0x125AB490 | 165 mV, -49.7 / -47.7 | 178 mV, -49.3 / -48.3 | 188 mV, -49.6 / -48.4 | 143 mV, -48.1 / -46.6 | 152 mV, -48.6 / -47.0 |
| 13 | 0x0A6D6CA0 | 184 mV, -50.2 / -50.4 | 198 mV, -47.9 / -50.3 | 209 mV, -49.1 / -51.6 | 159 mV, -48.7 / -49.6 | 169 mV, -49.5 / -50.2 |
| 14 | 0x8556D542 | 178 mV, -53.8 / -56.6 | 192 mV, -51.7 / -50.6 | 202 mV, -53.3 / -54.4 | 154 mV, -52.0 / -56.6 | 164 mV, -53.1 / -61.3 |
| 15 | 0x12DBB690 | 210 mV, -53.4 / -53.6 | 226 mV, -57.5 / -53.4 | 239 mV, -53.7 / -54.7 | 181 mV, -51.0 / -52.9 | 193 mV, -51.0 / -53.5 |
| 16 | 0x89AEEB22 | 205 mV, -69.0 / -52.0 | 221 mV, -62.0 / -52.3 | 233 mV, -66.9 / -53.3 | 177 mV, -78.3 / -51.0 | 189 mV, -80.4 / -51.5 |
| 17 | 0x0B77DDA0 | 243 mV, -51.0 / -45.6 | 261 mV, -52.1 / -45.4 | 276 mV, -50.8 / -46.6 | 210 mV, -48.9 / -44.8 | 223 mV, -49.2 / -45.4 |
| 18 | 0x46BEFAC4 | 241 mV, -56.7 / -53.5 | 260 mV, -59.2 / -51.8 | 274 mV, -57.2 / -53.7 | 209 mV, -53.9 / -52.5 | 222 mV, -54.2 / -53.4 |
| 19 | 0x26DFF6C8 | 261 mV, -54.8 / -43.8 | 280 mV, -56.2 / -44.8 | 296 mV, -54.8 / -44.7 | 225 mV, -52.6 / -42.6 | 240 mV, -52.7 / -43.1 |

HD3 is least near a span error of -1%, where the span error cancels the line's own systematic
error, and it stays below -41 dBc over the span row's whole range of 3%. The clock duty moves the
span by 2% for each 1% (the model takes the ideal factor), so the tone's HD3 and HD2 rows hold
from 47% to 54% duty and the span row from about 48.2% to 51.3% (transistor runs above). Every
amplitude setting keeps HD3 at or below -42 dBc and HD5 below -40 dBc at every corner. The
fundamental stays within the amplitude row's 180 mV to 320 mV at every corner for N = 15 and for
N = 17 to 19; the row itself is judged at N = 17.

## Whole circuit driven by the controller (release 0.3)

`make controller-tone` runs the whole circuit at tt with `maksin_ctrl` driving en[31:0] and tri
through ngspice's d_cosim (Icarus, bridges with 100 ps delays), on the extracted array with the
other blocks on their schematics (`signoff sim benches/outside_ci.toml controller_tone`, 42 CPU
minutes). After the lock at N = 17 the setting steps every 10 cycles through N = 9 to 19, then
triangle and off. Each step's figures are taken over its last 4 cycles.

| Step | Span | Fundamental (mV) | HD2 (dBc) | HD3 (dBc) | HD5 (dBc) | Supply (mA) |
|---|---|---|---|---|---|---|
| N 17, while locking | +0.46% | 241.9 | -43.5 | -50.0 | -45.1 | 1.107 |
| N 9 | +2.59% | 129.6 | -51.0 | -43.6 | -43.2 | 0.767 |
| N 10 | +0.31% | 142.2 | -36.6 | -51.2 | -51.9 | 0.810 |
| N 11 | +0.22% | 138.7 | -33.4 | -45.2 | -53.2 | 0.855 |
| N 12 | +0.24% | 167.3 | -41.3 | -50.2 | -47.9 | 0.897 |
| N 13 | +0.21% | 185.7 | -45.8 | -51.3 | -49.6 | 0.940 |
| N 14 | +0.18% | 180.2 | -41.1 | -52.5 | -54.9 | 0.985 |
| N 15 | +0.22% | 212.1 | -45.1 | -54.6 | -53.7 | 1.028 |
| N 16 | +0.21% | 207.5 | -56.9 | -61.4 | -52.3 | 1.072 |
| N 17 | +0.21% | 243.9 | -43.1 | -50.8 | -45.0 | 1.113 |
| N 18 | +0.12% | 243.5 | -41.8 | -58.2 | -51.7 | 1.157 |
| N 19 | +0.14% | 261.6 | -46.0 | -55.2 | -44.0 | 1.198 |
| triangle | -2.79% | 360.5 | -40.4 | -24.2 | -36.5 | 1.743 |
| off | +6.35% | 0 | | | | 0.375 |

Every setting gives the fundamental that the model gives for its mask within 2%, and out stays
at 1.800 V when off. The N = 9, triangle and off steps had not settled within their 10 cycles.
Every change of setting moves the locked span for several cycles: a step of one cell gave +2.5%
to +7% one or two cycles later, then -1.5%, and settled within about six cycles. The step from
N = 17 to 9 gave -9% and was still +1.9% ten cycles later, the step to triangle up to +29%, and
the step to off -34% and then +18%. The cause is not confirmed. The likely path is the unit
sources kicking vbias and with it the reference mirror that also sets the pump and floor
currents. No row covers a change of setting, and the datasheet gives the settling.

The controller changes en on the tone clock's rising edge. In this run tap 31 falls about
0.19 ns after the clock edge and tap 0 rises about 0.35 ns after it, so an en change that lands
outside that window lets some cells switch in mid-pulse in the one cycle where the setting
changes. The flow's constraints do not hold the controller's clock-to-output delay to that
window.

## Jitter estimate (release 0.3)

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
