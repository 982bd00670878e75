Design review record
====================

The second review of the plan was done by reading the plan and the specification; nothing was
simulated for it. Both cases concern the strobed brown-out mode (``iw_strobe``), which is not
built yet, so each stands as a rule for that block and as an open row in ``signoff/pending``.
The first review's findings (R1 to R11) and what guards them are in the design review findings,
with the test, bench or row that guards each.

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - In strobed mode a sag latches GOOD = 0, RST_N falls, the node stops CLK, and the latch
       is never refreshed: reset is held for good. Power-up with MODE set has the same gap.
     - high
     - While RST_N is low, EN is forced to 1 and the comparator's GOOD reaches the timer
       without CLK; strobing is allowed only after release.
     - to come with ``iw_strobe``: power-up and recovery with CLK stopped (``strobe_lockup``
       in the pending list)
   * - S2
     - Between strobes the comparator and the GOOD-switched divider segment lose the
       hysteresis state, so a wake-up at 1.00 V (between the trips) reads bad and resets the
       node.
     - high
     - A port feeds the latched GOOD back to select the hysteresis edge in the comparator and
       the divider's switched segment.
     - to come with ``iw_strobe``: transistor strobe at 1.00 V from both prior states
       (``strobe_hysteresis_state`` in the pending list)
