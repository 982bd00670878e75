Design review record
====================

The plan was reviewed before design (R1 to R11), its strobed mode twice more (S1 and S2, then
T1 to T4), and the first circuit once (V1 to V6, project at commit 3fc0f47). Each review worked
concrete cases through the plan or the built netlists; V1 to V6 also ran the project's benches
and its own probe decks. This table is the one record of every finding: the failing case, its
severity, the fix or the reason for none, and the test, bench or run that covers it. Figures
named here come from the signoff run named in the README's results table unless the row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - GOOD rises before the bias and VREF are valid: a VREF still low reads "good" between
       about 0.5 and 0.9 V, and a 1 ms ramp releases RST_N near 0.6 to 0.8 V.
     - high
     - OK from iw_vref (supply threshold and the bias-ok flag BOK), RST_N = GOOD ∧ DONE ∧ OK,
       VREF clamped low until OK, the timer held discharged while OK is low.
     - rows reset_hold (10 us and 1 ms, codes 0 and 15) and slow_ramp_hold; the startup
       bench's slow 0.4 to 1.0 V sweep (``lowsupply_violations``)
   * - R2
     - The divider's tap lags the supply by about 1.8 us (2.4 us at slow), so assert at slow
       reaches about 4.9 us against 3 us.
     - high
     - Ratio-matched cap_cmim compensation of the string (GOOD = 1 state); the string's own
       capacitance is in the kit's rhigh model.
     - row assert at every corner
   * - R3
     - A hold window or trip taken from the ramp under test hides an early GOOD (R1) or the
       assert delay.
     - medium
     - The ramp bench finds the static rising trip on a slow ramp first, the brownout bench
       the static falling trip on a slow segment. The slowramp bench, whose 100 ms ramp is
       slower than any static search, holds GOOD's rise within 5 mV of the static trip.
     - rows reset_hold, assert, slow_ramp_good
   * - R4
     - Sixteen codes around code 8 reach −120 / +105 mV, short of ±110 mV with equal segments.
     - medium
     - Geometric taps of about 15.5 mV (``ip/gen_divider.py``), design point midway between
       codes 7 and 8.
     - the trim bench prints the trip at codes 0 and 15 at each corner; ``tests/test_trim.py``
   * - R5
     - The mismatch budget sat on the row's limit (σ 15 mV).
     - medium
     - Design σ ≤ 12 mV; see V1 for the repair that brought it to 8.9 mV.
     - row untrimmed_spread (30 samples); ``make mismatch`` (200 samples)
   * - R6
     - The assert path works below the headroom floor (0.62 to 0.90 V at slow).
     - medium
     - The decision path works to 0.6 V at slow, OK forces reset above that; the brownout
       bench continues to 0.4 V and prints the supply at assertion.
     - row assert at slow (``vdd_assert_v``)
   * - R7
     - No leakage budget at ff, 70 C: a discharge switch or the trim tree's leakage can eat
       the timer current or move the trip by 12 to 24 mV.
     - medium
     - Short-channel switches on nA nodes; iq recorded at fast.
     - rows trip_fall and release at fast; trip_drift at 70 C
   * - R8
     - Recovery from a deep brown-out: a start-up branch that stays off or a timer that stays
       charged.
     - high
     - The start-up kick re-arms on every supply rise and is held until BOK; the function
       bench browns out to 0.4 V and dips during the release delay.
     - rows function_typ and function
   * - R9
     - The strobed mode would switch off the only comparator.
     - high
     - EN = 0 means GOOD held by iw_strobe's register; OK stays on in every mode. The
       locked rows are the always-on mode's (MODE = 0); the strobed mode has its own rows.
     - row logic_bench; rows function_typ and function (MODE = 0) and the strobe bench's rows
       (MODE = 1), every corner
   * - R10
     - The hysteresis aim was its ceiling (rising trip ≤ 1.06 V at 1.08 V).
     - medium
     - A GOOD-switched bottom segment sets a constant ratio (1.075) at every code.
     - row hysteresis; function at slow
   * - R11
     - Strong inversion is out of reach at these currents.
     - low
     - Mirrors by area at IF 0.3 to 2, higher IF only by series stacks of separate
       instances.
     - ``tests/test_sizing_netlist.py`` checks every device against its sizing entry
   * - S1
     - In strobed mode a sag latches GOOD = 0, RST_N falls, the node stops its clock, and the
       latch is never refreshed; power-up with MODE set has the same gap.
     - high
     - While RST_N is low iw_strobe passes GOOD to the timer with no clock and holds EN at 1;
       strobing starts only after release, timed by iw_osc.
     - row strobe_release (power-up in MODE = 1, every corner); the logic bench's case
       ``S1_powerup_recovery`` (row logic_bench)
   * - S2
     - Between strobes the comparator and the GOOD-switched segment lose the hysteresis
       state, so a wake-up at 1.00 V reads bad and resets the node.
     - high
     - HELD, not GOOD, drives the divider's HYS through every window, so the comparator wakes
       against the edge that the held state selects.
     - rows strobe_hold_first (sag to 1.00 V before the first window, register at its set
       value) and strobe_hold_later (after windows at the supply); the logic bench's case
       ``S2_between_trips``
   * - T1
     - With no clock in strobed mode only OK resets the node (0.56 to 0.69 V); a supply
       parked at 0.80 V is never reset.
     - high
     - No clock pin: iw_osc, from the bias, times the strobe whenever MODE = 1 and the node is
       released.
     - rows strobe_sag_latency (1 mV/us sag, at most a period plus a window) and strobe_parked
       (supply parked at 0.80 V), every corner; the logic bench's T1 cases
   * - T2
     - HELD's reset value 0 makes RST_N ring after release.
     - high
     - RST_N = 0 sets HELD's register to 1, and HELD = register ∧ (GOOD ∨ strobing) has no
       hazard as strobing begins. With this structure a register reset to 0 holds reset for
       good rather than ringing.
     - row strobe_release_edges (one rising edge to 100 us after release, every corner); the
       logic bench's case ``T2_one_edge``; planted fault ``strobe_held_reset_zero`` (caught by
       logic_bench)
   * - T3
     - Pass-through before the divider and comparator settle reads bad (or good below the
       trip for a string cut at its VDD end).
     - high
     - MODE is latched only while RST_N = 0, the string is cut at its VSS end (EN switch in
       iw_divider), the comparator's output is pulled to "bad" while EN = 0, and the window
       is at least 8 string time constants and ends with the sample.
     - row strobe_return (sag to 0.5 V in an off phase, return to 0.93 V); rows osc_window and
       osc_window_slow; the logic bench's case ``T3_unknown_and_mode``, whose analog model
       drives GOOD unknown while a window settles
   * - T4
     - The logic's leakage was left out of the current budget (about 195 nA at ff, 70 C for
       a counter).
     - medium
     - Two registers (a latch and a flip-flop), six gates and a tie cell, drive-2 cells left out of
       synthesis; period and window from iw_osc.
     - rows iq and iq_fast (MODE = 0, logic included), strobe_iq (MODE = 1, over a whole
       period, every corner); the strobe bench prints the logic's leakage in both modes
   * - V1
     - The untrimmed σ was 12.9 mV on 200 samples against 15 mV.
     - medium
     - The reference sink now mirrors a 40 um² NB diode instead of the loop's diode, itself
       40 um²; the comparator's pair and load are 12 um² a side (design notes, "Untrimmed
       spread led by the reference sink's mirror").
     - row untrimmed_spread; ``make mismatch``: σ 8.93 mV on 200 samples, drawn core extracted
   * - V2
     - No bench for slow ramps of a storage capacitor; 100 ms runs stopped with a 50 us step.
     - medium
     - The slowramp bench: 100 ms ramp to the corner's supply at the trimmed code, 2 us
       maximum step.
     - rows slow_ramp_hold, slow_ramp_release, slow_ramp_good at every corner
   * - V3
     - The dips bench tested code 8, whose trip at fast lies below the dips; brownout and
       function picked their code at the run's temperature.
     - medium
     - One control fragment (``benches/trim_pick.inc``) picks the code at 27 C for the run's
       process corner in every bench that needs one.
     - rows dips, assert, function, slow ramp rows
   * - V4
     - GOOD rises 26 mV below the static rising trip on the 10 us ramp at code 15.
     - low
     - Confirmed by runs: the compensation caps caused about 11 mV directly, and they were
       wrong because rhigh's own substrate capacitance (0.64 pF) was left out of their sizing.
       The caps are now sized with it, and GOOD rises at 1.320 V at typ and code 15 (design
       notes, "GOOD early on the 10 us ramp at code 15" and "Divider compensation without
       rhigh's own capacitance").
     - row reset_hold at code 15; the ramp bench prints ``good_code15_v``
   * - V5
     - Two documentation folders and two review tables.
     - low
     - One folder ``doc/`` and this one table.
     - —
   * - V6
     - iw_ibias draws 87 nA against the specification's "about 30 nA" for that block.
     - low
     - Not changed yet: the buffers carry the start-up row's margin; a project row in
       ``signoff/pending`` (``bias_current``) keeps it open.
     - row iq (whole circuit)
