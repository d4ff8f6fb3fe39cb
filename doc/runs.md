# Runs outside CI

These runs are longer than CI allows or judge behaviour that no row of the specification
covers. Each was run once on the schematic at typical (tt, 1.8 V, 27 C) with the commands below,
and its result is written down whether it passed or not.

## Clock stopped and restarted without rst

`make clock-stop` runs the whole circuit for 1.9 us. The loop locks, the clock is held high from
602 ns to 802 ns (20 cycles), runs again, is held low from 1207 ns to 1407 ns, and runs again.
rst is not asserted after power-up. A relock on 3T/2 would read as a span of 50%, because the
tap 32 edge that follows a tap 0 edge would then belong to the cycle before.

| When | Span (% of T/2) |
|---|---|
| before the stop | 99.7 |
| 10 cycles after the high stop | 140.3 |
| 20 cycles after the high stop | 100.3 |
| 40 cycles after the high stop | 99.7 |
| 10, 20 and 40 cycles after the low stop | 99.7 |

With the clock held high, the down flip-flop stays set and vc falls to 0 V, so the line sits at
its floor span (184% of T/2 at tt in the loop bench). When the clock returns, the detector sees
ref before fb, and the loop pulls the span back to T/2 within 20 cycles. With the clock held low
neither flip-flop is set, vc holds at 0.77 V and the span does not move.

The same run at ss_cold and ss_hot, where the floor span is longest, has not been made yet and is
on the pending list.

## Triangle mode

`make triangle` runs the tone bench with `tri` high, so all 32 cells switch. signoff sim then
reports HD3 as missed, because the rows judge a sine; that is expected.

| Figure | Value |
|---|---|
| span error | -0.33% |
| lock | 36 cycles |
| fundamental | 355.5 mV peak |
| HD3 | -24.5 dBc (the output pole smooths the ideal triangle's -19.1 dBc) |
| HD2 | -44.6 dBc |
| supply current | 1.63 mA |
| lowest `out` | 0.907 V (highest 1.656 V) |

The waveform is a triangle with rounded corners (figure below). The lowest `out` at tt stays
well above the 0.45 V down to which the cell keeps its current (row cell_headroom). The run on
ss_hot, where the load is 19% higher, is on the pending list.

![Tone and triangle at tt, and the span from power-up](tone_tt.png)

The figure was drawn by `tools/plot_tone.py` from the records of the tone bench at tt in the
sign-off run and of the triangle run above (schematic).
