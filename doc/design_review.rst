Design review of the plan
=========================

The plan was reviewed twice before the circuit was built, by reading it against the specification
with hand arithmetic and small numerical models. Each case below failed the plan as first written.
The table gives the failing case, its severity, what the design does about it and the bench or run
that covers it. Benches named here are in ``benches/`` and run through ``signoff/maksin.toml``;
the figures quoted come from the schematic in the sign-off run of this release.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With 5 uA into 1 pF the loop removes only 1% to 5% of the span error per cycle on ff_cold
       and needs 82 to 113 cycles to lock.
     - serious
     - 20 uA into 1 pF of cap_mim_m3_1. The loop bench reads K at lock of 0.17 to 0.48 over the
       corners. K at the start is below 0.002 because the span is flat near vc = vdd, so the loop
       first slews vc down with full-width down pulses (about 50 mV a cycle) and then settles.
     - rows lock_time and dll_ripple (tone), loop_gain (loop bench, K at lock at most 0.5)
   * - 2
     - A start span of 80% to 90% on the slow corners puts vc at lock within 0.22 V of vdd, where
       the up source has no headroom and the pump currents part.
     - serious
     - The line's span is flat near vc = vdd, so vc at lock sits 0.7 V or more inside the rail on
       every corner even though the span at vc = vdd is 67% to 74% of T/2 on the slow corners, not
       the 50% first planned. The pump sources are 20/2 um (pmos) and 6/2 um (nmos).
     - rows loop_headroom (vc at lock at most 1.27 V) and pump_match (up against down within 10%
       from 0.35 V to vdd - 0.35 V, charge_pump bench), dll_start
   * - 3
     - After a clock stop with tap 0 high, vc falls to the floor and a span past 15 ns lets the
       loop settle on 3T/2.
     - serious
     - A floor current keeps the longest span between 130% and 280% of T/2.
     - row loop_floor_span (loop bench), and the clock-stop run (``make clock-stop``)
   * - 4
     - The slice named ``out`` twice, for the stage output and the summing node.
     - serious
     - The stage output is ``tap``; ``out`` is the summing node alone.
     - the tone bench
   * - 5
     - Odd taps passed one more inverter than even taps (53 ps at tt).
     - moderate
     - Even taps use a NAND with ``en | tri``, odd taps a NOR with its complement. In both, the
       first gate and the inverter after it drive the two sides of the steering pair, so the cell
       switches at the same depth.
     - row hd3 (tone)
   * - 6
     - Unselected cells kept steering 40 uA into the dump, 1.98 mA in all.
     - moderate
     - The select switch under each unit source is driven by ``en | tri``.
     - row supply_current (tone)
   * - 7
     - In triangle mode ``out`` falls to about 0.53 V on ss_hot and the cell stack's headroom was
       not stated.
     - moderate
     - The source runs at about 0.2 V overdrive and the cascode at about 0.2 V, so the cell loses
       under 3% of its current at 0.45 V.
     - row cell_headroom (cell bench), and the triangle run (``make triangle``)
   * - 8
     - An input duty of 48% gives a 4% span error and HD2 of -32 dBc.
     - moderate
     - None in the circuit: the span follows the high time of tap 0 by design. The datasheet will
       state the input duty that the tone tolerates.
     - not run yet (listed in ``signoff/pending``)
   * - 9
     - Random rise and fall errors walk the duty of each tap away from 50%.
     - moderate
     - The stage bench measures rise and fall delays apart.
     - rows stage_rise_mismatch and stage_fall_mismatch (stage bench, 30 samples)
   * - 10
     - The plan undercounted the transistors and the run time.
     - moderate
     - The circuit has 868 transistors. One 130-cycle tone run takes 6.5 to 11 minutes at a 50 ps
       maximum step, and the five corners run side by side.
     - CI wall time in the README
   * - 11
     - The plan budgeted 5% spread per stage against the 3% rows.
     - moderate
     - Starving devices of 0.75 um2 (nmos) and 1.5 um2 (pmos), inverter 1/2 um.
     - rows stage_rise_mismatch and stage_fall_mismatch
   * - 12
     - vcdl_bias had no reference, so its floor current followed vdd, the resistors and the
       thresholds, and a floor of 145% on ff_cold could become 310% on ss_cold.
     - serious
     - The floor current is 10 uA mirrored from the 20 uA reference through ``vbias``. The loop
       bench reads 174% to 220% over the five corners.
     - row loop_floor_span at every corner; the clock-stop run at tt (the slow corners are listed
       in ``signoff/pending``)
   * - 13
     - The wire from tap 32 to the detector, at the far end of the array, would slow stage 32 by
       about 190 ps while the loop still holds tap 0 to tap 32.
     - moderate
     - Equal buffers sit at tap 0 and tap 32 (``tap_buffer``) and drive equal wires, estimated at
       30 fF each. The buffers are not yet mirrored by dummy loads on the other taps, which
       gives stage 0 and stage 32 about 2 um of extra gate. By hand that slows stage 32 by
       roughly 20 ps, which the loop takes from the other 31 stages, a 0.4% span error for the
       taps in between (HD3 of -54.5 dBc alone, from the budget model). Not simulated apart.
     - the tone bench; the drawn array will carry the buffers and wires
   * - 14
     - A stage bench with no stated bias point could read its spread at vc = vdd, where the
       starving devices have more overdrive than at lock, and pass with too small a sigma.
     - moderate
     - The stage bench searches vc in each sample so that the mean stage delay of the line is
       T/64, as the loop does, and measures stage 16 against it at 1.62 V.
     - rows stage_rise_mismatch and stage_fall_mismatch
