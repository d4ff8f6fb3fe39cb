Error budget for HD2 and HD3
============================

The sine comes from 17 unit cells that switch on at their taps and off half a period later. Any
error in when a cell switches, or in how much current it carries, bends the staircase away from
the sine. We split the distortion among five sources and give each its share. The figures come
from ``tools/error_budget.py``, which sums exact rectangular pulses for the 17 selected taps with
one error applied at a time, before the output pole. Random sources give the 99th percentile of
400 draws with seed 1.

How the sources act
-------------------

Tap rounding
  The mask 0x0B77DDA0 (taps 5 7 8 10 11 12 14 15 16 17 18 20 21 22 24 25 27) puts each step at the
  tap nearest to asin(y/A)/(2 pi f). Left alone it gives HD3 of -66 dBc and no HD2.

Span error
  The loop locks the span of tap 0 to tap 32 to the high time of tap 0. A span that is off by e
  scales every tap time by (1 + e), which compresses or stretches the staircase in time. Every
  pulse stays T/2 wide, so the error is odd-order only.

Per-stage delay spread
  Each stage has its own rise and fall delay. The loop fixes only the sum over 32 stages, so the
  taps between move. Because a stage passes the rising clock edge as a rise or a fall in turn,
  the rise and fall errors also walk the duty of each tap away from 50%, which makes HD2.

Rise and fall asymmetry
  A stage whose rise is slower than its fall lengthens the high time of odd taps and shortens
  that of even taps by the same amount. That alternating duty error gives HD2 only.

Current-cell mismatch
  Unequal steps bend the staircase vertically, which is odd-order to first order.

Budget
------

The plan's targets are beside the figures that the first runs gave. "Run" names where each
input figure came from; all runs are on the schematic (no extracted layout yet).

.. list-table::
   :header-rows: 1

   * - Source
     - Plan target
     - HD3 (dBc)
     - HD2 (dBc)
     - First runs
     - HD3 (dBc)
     - HD2 (dBc)
     - Run
   * - tap rounding
     - 17 steps
     - -66
     - none
     - 17 steps
     - -66.2
     - none
     - ``tools/error_budget.py``
   * - span error
     - within 1%
     - -48
     - none
     - -0.17% to -2.7% (-2.7% on ss_cold)
     - -56.6 (tt) to -40.2 (ss_cold)
     - none
     - tone bench, five corners
   * - stage delay, random
     - sigma 3%
     - -45
     - -38
     - see the stage rows in the README
     - -45.1 at 3%
     - -39.5 at 3%
     - stage bench, 30 samples at 1.62 V
   * - rise and fall asymmetry
     - within 25 ps
     - none
     - -48
     - 16 ps at tt, 1.8 V
     - -66.3
     - -64.9
     - stage bench at tt (rise 161.6 ps, fall 145.2 ps)
   * - odd and even skew
     - within 15 ps
     - -58
     - none
     - not measured yet
     - -58.3 at 15 ps
     - none
     - ``tools/error_budget.py``
   * - current-cell mismatch
     - sigma 1%
     - -53
     - none
     - see the cell row in the README
     - -53.1 at 1%
     - none
     - cell bench, 30 samples at 1.62 V
   * - all together, before the pole
     -
     - -41
     - -42
     - span 2.7%, sigma 3%, 16 ps, 15 ps, 1%
     - -36.8
     - -39.1
     - ``tools/error_budget.py``

The whole circuit on transistors carries the systematic terms only (no mismatch). At tt it gave
HD3 of -62.6 dBc and HD2 of -43.7 dBc after the output pole, and on ss_cold, where the span is
2.7% short, HD3 of -46.2 dBc. The span error of the slow cold corner is the largest systematic
term. It comes from the charge pump, whose steering leaves about 1.5 fC a cycle on vc at 1.62 V
and -40 C, so the loop settles with the down pulse about 80 ps longer than the up pulse.

The HD2 that the whole circuit shows (-43.7 dBc at tt) is larger than the 16 ps asymmetry alone
predicts (-64.9 dBc). That difference has not been split among its causes yet. Two candidates
are that a unit cell's turn-on and turn-off are not mirror images (the steering pair is driven
by a gate and an inverter whose rise and fall differ), and that the swing of ``out`` moves the
cell current. Neither has been run on its own. HD2 still meets the -26 dBc row with 17 dB to
spare at every corner.
