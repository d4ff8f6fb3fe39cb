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
     - 20 uA into 1 pF of cap_mim_m3_1. The loop bench reads K at lock of 0.12 to 0.44 (release 0.4.2) over the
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
     - None in the circuit yet: the span follows the high time of tap 0 by design. The clock
       duty run of release 0.3 read a span error of -3.35% at 48% and +4.54% at 52%. With
       release 0.4.2's spans at 50% (+0.49% to +0.91%) the span row holds from about 48.1% to
       51.0%, and fails at 51.3%. Release 0.4.3 adds a duty-cycle corrector.
     - the clock duty run in ``doc/runs.md`` (release 0.3)
   * - 9
     - Random rise and fall errors walk the duty of each tap away from 50%.
     - moderate
     - The stage bench measures rise and fall delays apart.
     - rows stage_rise_mismatch and stage_fall_mismatch (stage bench, 30 samples)
   * - 10
     - The plan undercounted the transistors and the run time.
     - moderate
     - In release 0.4.2 the tone netlist holds 1058 transistors, and one 130-cycle tone run
       takes 19.5 to 35 minutes at its 12.5 ps maximum step on one core (clean-clone run of
       9bc463f). CI is planned on 2 cores with the five tone runs first.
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
     - The floor current is mirrored from the 20 uA reference, since release 0.4 from the
       loop's own branch at ``iref`` (row 27). The loop bench reads 165% to 211% (release 0.4.2) over the five
       corners.
     - row loop_floor_span at every corner; the clock-stop run at tt (the slow corners are listed
       in ``signoff/pending``)
   * - 13
     - The wire from tap 32 to the detector, at the far end of the array, would slow stage 32 by
       about 190 ps while the loop still holds tap 0 to tap 32.
     - moderate
     - Every slice carries a ``tap_buffer``, so every tap sees the same load. The buffers of
       slices 0 and 32 drive ref and fb along two equal wires to the middle of the array's top
       edge. Since release 0.4.2 the other 31 keep only the buffer's input stage, with a MIM
       load on its output in place of the output stage that drove nothing.
     - the tone and array benches on the extracted array; LVS of the drawn array
   * - 14
     - A stage bench with no stated bias point could read its spread at vc = vdd, where the
       starving devices have more overdrive than at lock, and pass with too small a sigma.
     - moderate
     - The stage bench runs a short line of eight schematic slices at a fixed vc for each
       supply and temperature, which puts it within 0.1% of T/64 a stage without mismatch, as
       the loop does. Stage 4 is judged against the mean of the other stages, so the bias
       mirrors' common mismatch drops out of its spread.
     - rows stage_rise_mismatch and stage_fall_mismatch

Review of the first release
---------------------------

The first release, the whole circuit on the schematic, was reviewed against its sign-off run
and the plan of the next two releases. The second table holds what that review found and what
came up while the array was drawn. Figures are from ``signoff sim`` runs of the bench named,
on the extracted array unless the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 15
     - The span on ss_cold read 2.72% short at the tone bench's 50 ps maximum step and 3.03%
       to 3.10% short at 10 ps to 20 ps, so the span row failed on a converged run and CI's
       figure depended on its step.
     - serious
     - The tone bench ran at a 25 ps maximum step up to release 0.4.1. On the circuit of
       release 0.3 halving it moved the ss_cold span by 0.004% and HD3 by 0.1 dB, within the
       0.1% and 0.5 dB aimed at. On the circuit of release 0.4.1 halving moved them by 0.29%
       and 3.7 dB, so the bench runs at 12.5 ps from release 0.4.2 (row 37). The runs are in
       ``doc/runs.md``.
     - the convergence runs in ``doc/runs.md``; row span at every corner
   * - 16
     - The pump's 1.5 fC a cycle explained only about 80 ps of the 136 ps short span on
       ss_cold. The tap buffers pass opposite edges, and the detector compared ref through an
       inverter with fb through a pass gate.
     - serious
     - The detector bench (taps aligned, real buffers and wires) split the 179 ps on ss_cold
       into 117 ps from the pump, 49 ps from the detector and 14 ps from the buffers. The pass
       gate in the pump's down drive narrowed the down pulse by 49 ps, and the pass gate on fb
       delayed dn by 67 ps, both because a pass gate loses its overdrive near mid-supply at
       1.62 V and -40 C. Both are now inverters, and the reset pull-up is 10/0.5 um (the
       2/0.15 um device leaked 1 fC a cycle on ff_hot). The buffers' output pmos (2.8 um)
       balances ref against fb. The bench now reads -0.30% to +0.62% over the corners.
     - the detector bench (row detector_offset at every corner); row span at every corner
   * - 17
     - The cell bench drew the shared bias diode afresh in every sample, so its spread
       held the diode's, which moves every cell together and changes only the amplitude.
     - moderate
     - Four cells share one ``cell_bias``, and one is judged against their mean. Its
       difference from the mean holds 3/4 of its own variance, which the deck divides out.
       The figure is 0.70% (tt, 1.62 V, 30 samples, schematic) against 1.46% before.
     - row cell_current_mismatch
   * - 18
     - The stage fall delay spread was 4.29% against the 3% stretch row.
     - moderate
     - The cause is the inverter's nmos, not the starving device: a wider or longer starving
       nmos left the spread at 4.1% to 4.3%, while an inverter nmos of 1/0.3 um brought it to
       2.0% (schematic). That device slowed the extracted line too much on ss_cold (row 23),
       so it stays at 1/0.15 um. With the wider starving pmos the extracted array reads 3.4%
       (rise 1.6%), still above the stretch row. Four attempts are recorded in
       ``doc/failures.md``.
     - rows stage_rise_mismatch and stage_fall_mismatch; ``doc/failures.md``
   * - 19
     - The whole circuit's HD2 (-43.7 dBc at tt) was 20 dB above what the stage's rise and fall
       asymmetry predicts, and was not split among its causes.
     - moderate
     - The array bench prints the skew and the on-time of the cells' gate outputs, and single
       cells were run alone. The split is in ``doc/error_budget.rst``. It points at the
       steering pair: in single-cell runs (tt, schematic) its current pulse was about 60 ps
       longer than its gate pulse in an even slice and 35 ps shorter in an odd one. That is
       not a cheap fix once the
       array is drawn, and it is left for the next release. HD2 meets its rows.
     - rows hd2 and hd2_typical_stretch; the array bench at every corner
   * - 20
     - Where python3 is the system's own, ``pip install`` stops at once and ``.ci/run`` exits 1.
     - moderate
     - numpy, pytest, matplotlib and klayout are installed into ``build/venv`` (python3-venv
       comes from apt where it is missing), and ``make`` puts that venv first on PATH for the
       tests, the layout script and the benches' post scripts.
     - ``.ci/run``
   * - 21
     - The start span paired the first tap 0 edge after reset with the next tap 32 edge. An edge
       launched before the end of reset, still in the slow line, read as a span of 10% to 22%.
     - moderate
     - The line keeps its edges in order, so the measurement skips as many tap 32 edges as tap
       0 launched before the end of reset. A test record with such an edge in flight reads 74%,
       where the old pairing read 10%.
     - ``tests/test_tone_measure.py``; row dll_start
   * - 22
     - ``tap_array.sp`` was written by a generator, unlike every other block.
     - minor
     - It is hand-written and includes its children, and the generator and its test are gone.
     - LVS of the drawn array
   * - 23
     - The extracted array is slower than the schematic by about 40% (4.4 fF of wire on every
       tap). At full starving current it reached only 113% of T/2 on ss_cold and 107% on
       ss_hot, so the loop could not lock there at all.
     - serious
     - The starving pmos is 12 um (from 6 um), the converter and the floor current are 1.4
       times stronger, and the stage's inverter nmos went back to 1/0.15 um. The extracted line
       now reaches 81% of T/2 at full current on ss_cold, and vc locks at 0.64 V to 0.90 V.
     - rows dll_start, lock_time and loop_headroom at every corner
   * - 24
     - Devices drawn as fingers simulated off their schematic size, because the kit's models
       are binned in width (a source in two 5 um fingers carried 8% to 11% less than one of
       10 um).
     - moderate
     - The starving pmos and the unit source are drawn as single devices.
     - row amplitude; the array bench
   * - 2.2
     - With the extracted array, the model and yield benches, CI would pass 120 minutes on two
       cores.
     - serious
     - CI was budgeted in core-minutes up to release 0.4.1 and is planned as a 2-core schedule
       from release 0.4.2 (row 38). Every sign-off simulation uses ngspice's KLU solver, which
       ran the tone bench at tt in 16.5 minutes against 28 with the default solver (one
       ``signoff sim`` run against the release 0.2 sign-off run, both on a shared machine),
       with the same figures to six digits. In release 0.3 the trims became secant searches of
       four runs in place of a nine-run bisection; from release 0.4.2 they start from a
       per-corner first guess and stop on their residual.
     - the README's CI figures
   * - 2.3
     - Once the array is listed with its layout, its children leave the cell list, so a deck
       that uses a child and a layout fault that does not rebuild the GDS would stop or catch
       nothing.
     - moderate
     - ``tap_array.sp`` and the cell bench include the files of the children they use, and
       the layout fault's entry rebuilds the GDS (``build = "make gds"``).
     - the cell bench and LVS in CI; the fault odd_slice_even_gate
   * - 2.1
     - A model fed the pump's offset alone misses the span error that the tap buffers and tap
       0's duty add. On ss_hot a span input 0.4% off moves the model's HD3 by 5 dB, beyond the
       4 dB row.
     - serious
     - The model bench takes the span error from a short locked loop (receiver, extracted
       array with its tap buffers, detector and pump, vc started at the array's trim) and prints
       the pump's own offset beside it. Tap times are scaled to the array's own tap 32. At tt
       the loop deck read +0.361% and the whole circuit +0.364%, and the pump alone +0.41% (sign-off run).
     - rows model_hd3 (model bench) and span (tone bench)
   * - 2.4
     - A unit cell at half width, as the fault that moves a model figure, leaves the yield met
       and is caught only by rerunning the whole circuit at five corners.
     - moderate
     - The model fault is a slip in the pump's steering: the up switch drawn at w=20 for w=2.
       It moves the span error that the model takes in, and the detector bench reads 0.64% to
       2.06% of T/2 with it in release 0.4.2, outside the 0.5% row at every corner.
     - fault wide_up_switch, row detector_offset at five corners
   * - 2.5
     - A sign error in y(n), as the logic fault, changes no mask, because every mask is
       symmetric about tap 16, so the logic bench would pass.
     - moderate
     - The logic fault is an off-by-one in the tap index (N = 17 then gives 0x16EFBB40), which
       the logic bench's own table of masks catches. The package's tests check the step times
       t(n), which a wrong sign in y(n) reverses.
     - fault tap_index_off_by_one, row logic_bench; the package tests in ``make rtl-test``

Review of release 0.3
---------------------

Release 0.3 met every row, and its review found where the margin went. Release 0.4 repairs
each finding at its cause. Figures are from ``signoff sim`` runs of the bench named at tt, on
the extracted array unless the row says schematic; the README gives the sign-off run's.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 25
     - A selected tap gate switched and added Miller charge to its tap, so with the sine mask
       stages 8 to 24 ran 2 to 5 ps slower and the line was 1.6% slower with every gate
       selected than with none. The drawn array read HD3 of -50.5 dBc at tt.
     - serious
     - Each tap drives only the first of two small inverters of its own gate, and a nand of the
       second with ``sel`` feeds the shaper, the same in every slice. With one inverter the
       Miller charge still reached the tap through its overlap (2.4 ps at tap 32, schematic);
       with two the largest change between the sine mask and every tap selected was 0.52 ps
       in release 0.4. Release 0.4.1 replaced the nand by a second inverter (row 31), and in
       release 0.4.2 the largest change is 0.011 to 0.036 ps over the corners and the array
       alone reads HD3 of -67.0 to -61.8 dBc (array bench, clean-clone run of 9bc463f).
     - row tap_change at every corner (array bench); the stage, loop, detector, array, model
       and yield decks apply the sine mask
   * - 26
     - Even cells conducted about 60 ps longer than T/2 and odd cells about 35 ps shorter, and
       HD2 was stuck near -42 dBc.
     - serious
     - A crossing shaper drives the steering pair: two inverters give one gate and a pass gate
       and one inverter the other, so ``on`` and ``onb`` cross alike both ways. The nand's
       nmos was sized for equal crossings after a rising and a falling tap. Single cells read
       -1.3 ps (even) and +1.2 ps (odd) at tt (cell_timing bench, schematic), and the whole
       circuit HD2 of -63.8 dBc at tt.
     - rows pulse_even and pulse_odd at tt (cell_timing bench); rows hd2 at every corner
   * - 27
     - One ``vbias`` node, loaded by about 5 pF of source gates and fed by 20 uA, set the
       cells, the pump and the floor current. The supply current stepped up about 100 ns
       after power-up, and a change of setting moved the locked span by up to 29%.
     - serious
     - The reference sets only the pump, the floor and the cascode. The cells' ``vbias`` is set
       by two reference diodes in the array, one at each end, fed with 80 uA through a pmos
       mirror, and settles within 1% in 41 ns at tt and 46 ns at worst. Deselecting 31 of 32
       cells moves the pump's bias by 0.02% at tt and 0.13% at worst; the pump fed from
       ``vbias`` instead moves it by 238% (schematic).
     - rows bias_settle and loop_bias_kick at every corner (cell_timing bench); fault
       pump_on_cell_bias; the controller run outside CI in ``doc/runs.md``
   * - 28
     - The pump's dump node was a fixed 8 uA replica and sat 86 mV below vc at lock on ss_cold.
     - moderate
     - The dump node is a copy of the converter and its floor device, fed by a pmos mirror of
       the starving diode. It follows vc where the mirror's drain stands near vbp: within
       0.6 mV at vc = 0.70 V at tt, but 15.6 mV off at lock plus 0.1 V and 68.5 mV on ss_cold,
       from the mirror's channel-length modulation (an ideal copy gives 4.5 mV). Unmet, with
       three attempts (``doc/failures.md``).
     - row dump_tracking at every corner (loop bench), on the pending list
   * - 29
     - The detector compared tap 0's fall with tap 32's rise, and each buffer's loaded stage
       passed opposite edges, so the offset read +1.61% of T/2 at sf and -0.79% at fs.
     - serious
     - A ref driver after slice 0's buffer makes both wires rise, and fb takes two more
       inverters in the pfd, a light pmos rise and a fast nmos fall, to match the ref side's
       extra stage. The bench times each tap where its own gate's inverter switches, because a
       falling and a rising tap reach vdd/2 at opposite offsets from that threshold at process
       skew. The detector bench reads -0.29% to +0.20% over the five corners and +0.35% at sf,
       -0.04% at fs (1.8 V, 27 C, outside CI).
     - row detector_offset, now within 0.5%, at every corner; ``make skew``
   * - 30
     - The array's rails were fed at one end and extraction was capacitance only.
     - moderate
     - Every rail of the array has a port at both ends, and the cells' reference diodes sit
       beside the unit sources at both ends. With resistance extracted too the unit currents
       spread by 0.59% (sigma) and 1.98% (range) along the array at tt, against none with
       capacitance only (``make array-rc``).
     - the R and C run in ``doc/runs.md``
   * - 3.1
     - The CI budget did not close: 208 core-minutes in release 0.3, 108 minutes on 2 cores,
       while release 0.4 adds devices to every run that holds the array.
     - serious
     - The tone step stays at 25 ps. The model bench's whole circuit starts at its loop deck's
       lock and fails unless its span drifts at most 0.05% of T/2 over the judged cycles; four
       start cycles drifted 0.41% on ff_hot and twelve 0.11%, so release 0.4.1 ran twenty.
       Release 0.4.2 starts it from the loop run's last state with four (row 36). The new rows ride on short
       benches (cell_timing) and the new fault reruns that bench alone. The README's ledger
       gives the measured cost.
     - the ledger and the 2-core run in the README
   * - 3.2
     - A unity-gain follower cannot hold the dump node within 10 mV of vc from 0.35 V to
       vdd - 0.35 V on ss_cold.
     - serious
     - No amplifier; the dump replica mirrors the converter's own current (row 28).
     - row dump_tracking

Review of release 0.4
---------------------

Release 0.4 gained HD3 and HD2 at tt, but its repairs were tuned at tt and the rows that guarded
them judged tt alone, on ideal tap edges. Release 0.4.1 takes the ratioed gate out of the timed
path, judges the pulses at every corner behind real slices and gives the cells' feed its
headroom. Figures are from ``signoff sim`` runs of the bench named; the pulse bench runs ten
schematic slices with the wire loads of the extracted array, the array bench the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 31
     - The tap gate's nand (one 0.6 um pmos against two 0.5 um nmos in series) was sized for
       equal pulses at tt. On ss_cold a falling tap reached the pair's crossing 71.9 ps later
       than a rising one, 56.1 ps of it in the nand, and the whole circuit read HD2 of
       -44.9 dBc there.
     - serious
     - No ratioed gate in the timed path: the tap reaches the shaper through two inverters,
       0.84/0.42 um and 2.94/1.47 um, and every gate toggles whatever the mask; ``sel`` turns
       only the cell's source off. In the sign-off run of commit 8c7d4dd the gate's share of
       the pulse reads +2.1 and -2.9 ps at tt, within 2 ps at ff_cold, within 5 ps at sf and
       fs (outside CI), and -10.9 ps (even) on ss_cold, -13.6 ps (odd) on ss_hot and +11.4 and
       -12.3 ps on ff_hot, from the pair steering its charge later than a low crossing. Unmet
       there, with three attempts (``doc/failures.md``). The whole circuit reads HD2 of
       -52.0 dBc at worst (tone bench).
     - rows pulse_even and pulse_odd at every corner (pulse bench), on the pending list;
       ``make skew`` for sf and fs
   * - 32
     - The pulse rows judged tt alone, from ideal 150 ps tap edges at vdd/2. That deck read
       about twice the real line's error on ss_cold and left out the stage's own odd-tap skew.
     - serious
     - The pulse bench drives ten real slices from the receiver, biased by vcdl_bias at a vc
       trimmed for T/64 a stage, each cell into its own source. A pulse is the cell's charge
       over a period over its full current, less its tap's time read behind the gate's first
       inverter. That inverter's threshold moves about 100 mV over the corners whatever its
       ratio (DC sweep), 37 ps at the tap's slopes, so the bench prints it apart with the
       receiver's and the line's shares, for the duty corrector that senses at the same place.
       The ideal-edge figures stay in the cell_timing bench as a check of the gate alone.
       With the nand gone the model agrees with the transistors within 1 dB at every corner.
     - rows pulse_even and pulse_odd (pulse bench); the shares printed beside them
   * - 33
     - Every tap selected moved tap 32 by 4.07 ps on ff_hot against the sine mask, on the
       drawn array only.
     - moderate
     - With the nand gone the change became a straight ramp along the line, every stage about
       0.13 ps slower: the ``tri`` rail ran on metal 3 between ``vbn`` and ``vbp`` and coupled
       33 fF into each, so the step of ``tri`` in the bench left the bias off for tens of ns.
       The rail now runs beside ``vss`` with a ``vss`` line between it and ``vbn`` (1.7 fF and
       0.6 fF left), and the change reads 0.04 to 0.11 ps. Triangle and off now move the whole
       circuit's span by no more than a step of N (``doc/runs.md``).
     - row tap_change at every corner (array bench)
   * - 34
     - The cells' feed mirror left node fp at 0.164 V on ss_cold, so each cell carried 36.4 uA
       where 42 were designed, and 10.6% less at 1.62 V than at 1.98 V.
     - moderate
     - The feed's nmos has a cascode whose gate has a diode of its own (on the cells' vcas it
       carried their switching to the pump's bias), its pmos pair is 32/1 and 67.2/1 um, and
       the cascode bias's pmos pair 16/1 um. A cell loses 1.5% to 2.3% of its current at
       1.62 V against 1.98 V (cell bench), and the bias settles in 46 to 58 ns.
     - row feed_supply at every corner (cell bench); bias_settle and loop_bias_kick
   * - 4.1
     - With every gate toggling whatever the mask, each unselected cell's pair couples about
       0.9 fC an edge through its overlap into out and the opposite into outn, about -48 dBc
       of HD3 after the pole and 5 mV of tone in off mode.
     - serious
     - Each output carries a 1 um dummy of the steering device with both ends on the output,
       gated by the opposite phase, so an edge of the pair puts no net charge on it. An
       unselected cell puts at most 0.007 fC on its output over half a period (pulse bench);
       with the dummies gated by the same phase, 1.8 fC (planted fault).
     - rows unselected_charge (pulse bench), off_fundamental and off_differential_fundamental
       (array bench) at every corner; fault dummy_same_phase
   * - 4.2
     - A copy of a line stage as each gate's first stage would add about 3 fF to a tap of 16
       to 19 fF and push the first span after reset on ss_cold over dll_start's 90%.
     - serious
     - The tap's only gate load stays one 0.84/0.42 um inverter, the same as the tap buffer's
       input stage.
     - rows dll_start, loop_floor_span, loop_gain

The same review found the model short of a term and CI beyond a 2-core machine. Release 0.4.2
answers both. Its figures are from the clean-clone run of 9bc463f that the README names,
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 35
     - The model placed each cell's edge at its on/onb crossing and had no term for the time
       from that crossing to the step that carries the same charge into out. It read HD3
       4.8 dB better than the transistors on ss_hot and 1.4 to 2.8 dB better elsewhere (review
       of release 0.4, clean-clone run of 0aa500c).
     - serious
     - Each cell has a step term, on and off, measured at every corner from the charge into
       out in four records that select every fourth cell, less a record with none selected.
       Cells outside the mask take their parity's mean. At tt the mean terms are -28.7 ps
       (even, on), -11.5 ps (odd, on), -15.7 ps (even, off) and -35.5 ps (odd, off). The charge of
       unselected cells (at most 0.007 fC) is worth at most 0.14 dB of HD3 and is left out.
     - row model_hd3 at every corner; the model test of the edge terms
   * - 36
     - The model bench printed the loop deck's span drift without judging it and never
       compared the loop deck's span with the whole circuit's, while a span input 0.4% off
       moves HD3 by about 5 dB on ss_hot.
     - serious
     - The bench fails when the loop run or the whole circuit drifts or spans more than 0.05%
       of T/2 peak to peak over its last 8 cycles, or when their spans differ by more than
       0.05%. A second model run at the whole circuit's own span and duty splits the HD3
       difference into input error and edge-term error. The whole circuit starts from the
       loop run's last state with four start cycles.
     - row model_hd3 (the bench fails before it prints)
   * - 37
     - On the circuit of release 0.4.1 the tone bench's 25 ps step read the ss_cold span
       0.29% of T/2 short and HD3 3.7 dB low against 12.5 ps, while 12.5 ps and 6.25 ps agree
       within 0.001% and 0.01 dB. trtol 1 at 25 ps did not move the span.
     - serious
     - The tone bench and the model bench's loop and whole circuit run at 12.5 ps.
     - the step runs in ``doc/runs.md``
   * - 38
     - CI took 454 processor-minutes at review and would take about 220 minutes on 2 cores.
     - serious
     - Fewer devices: the select OR moved into the controller, which drives sel[31:0], and the
       31 tap buffers that drive nothing keep their input stage with a MIM load in place of
       the output stage, so the tone netlist holds 1058 transistors in place of 1318 and a
       25 ps tone run at tt took 16 processor-minutes in place of 24. Trims start from a
       per-corner first guess and stop on their residual, the stage rows come from a short
       line, and the model bench runs its array decks in one ngspice session. The 12.5 ps
       step of row 37 costs about 1.65 times a 25 ps run.
     - the README's ledger and its 2-core run
   * - 4.3
     - A step term taken in a window between the neighbours' crossings mixes the neighbours'
       terms where selected taps sit 156 ps apart.
     - serious
     - The records select every fourth cell, so each step is read in intervals free of other
       cells' steps. Against single-cell runs of the extracted array of release 0.4.1 at tt
       (25 ps step, one run outside CI) the method is
       within 0.7 ps for cell 16 (with 15 and 17 selected in the sine) and cell 5; the window
       on the sine record read +11.5/-20.3 ps and +69.4/+90.1 ps where the single-cell runs
       read -28.9/-15.7 ps and -14.0/-36.4 ps (on/off).
     - row model_hd3; the check was run once outside CI
   * - 4.4
     - The CI savings showed no run that finishes on 2 cores.
     - serious
     - As row 38. The last run of the release is timed under ``taskset -c 0,1``.
     - the README's 2-core run
   * - 4.5
     - A one-stage mismatch deck has no line to compare against, and a one-slice yield deck
       gives too few realisations.
     - serious
     - The stage bench runs eight schematic slices on one vcdl_bias at a fixed vc for each
       supply and temperature and judges stage 4 against the mean of the others (over 30
       samples at tt and 1.62 V, against 2.0% rise and 3.5% fall on the array in release
       0.4.1; the figures of this release are in the README). The
       yield bench keeps 32 stages and 32 cells a run and its nominal from the extracted
       array, and its trim now stops within 0.25% of T/2, where the old one left up to 21% on
       ff_hot.
     - rows stage_rise_mismatch, stage_fall_mismatch and hd3_yield
