Design review record
====================

The plan was reviewed before design (R1 to R11), its strobed mode twice more (S1 and S2, then T1
to T4), the first circuit once (V1 to V6, project at commit 3fc0f47), and the drawn circuit once
(W1 to W6, commit 21baace, core extracted), and the trim-reach design once (X1 to X5, commit
b408355, core extracted). Each review worked concrete cases through the plan or the built
netlists; V1 to V6, W1 to W6 and X1 to X5 also ran the project's benches and their own probe
decks. This table is the one record of every finding: the failing case, its severity, the fix or
the reason for none, and the test, bench or run that covers it. Figures named here come from the
signoff run named in the README's results table unless the row names another run.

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
   * - W1
     - The trim cannot reach 0.95 V where rhigh's corner crosses the MOS corner: at ff with
       slow passives code 15 trips at 897.3 mV; at ss with fast passives code 0 is picked at
       979.7 mV and code 15's rising trip (1.353 V) lies above the supply (commit 21baace, core
       extracted). The nine combinations of MOS corner and passives spanned 1.375:1 against
       the trim's 1.281:1.
     - serious
     - The reference's sink is six narrow stacks (0.3/9) whose threshold moves further with
       the MOS corner than the NB diode's, so the sink's current takes out most of the diode's
       corner shift; the diode is two 0.8/10 units. Three resistor-free bias loops and a
       PTAT-cell reference were tried first and failed (design notes, "The reference's corner
       spread"). The nine combinations at 27 C now span 1.211:1 and pick codes 3 to 14; the
       divider, still centred for a 0.425 V drop, is to be regenerated for the 0.421 V drop of
       the final diode (``trim_centre`` in ``signoff/pending``).
     - rows trip_fall_passives and hysteresis_passives of ``signoff/crossings.toml`` (ss and
       ff with crossed passives, in CI); ``make process`` records the nine codes; ``make
       crossings``
   * - W2
     - The yield estimate drew process from three points, never rhigh apart from the MOS
       corner, with typical mismatch at every corner and the code picked on the fitted
       corner, so it could not see W1.
     - serious
     - ``make model`` draws the MOS corner, rhigh's and cap_cmim's sheet values as separate
       N(0,1) variables with the kit's corners at ±3σ, interpolates every fitted figure
       through the nine MOS × passives runs, takes each MOS corner's own mismatch σ (100
       samples at ss, tt and ff), and picks each sample's code on its own trips with the
       trim bench's search; a sample out of reach or never released fails.
     - ``tests/test_model.py`` (a case out of the trim's reach and one never released,
       ``tests/cases/model_*.json``); the recorded yield in the README
   * - W3
     - On a 1 s ramp at typ GOOD rose to 0.51 V 25.6 us before its real rise and fell back;
       the gates reading it drew crossbar current, the supply sagged through 10 ohm and the
       release was timed from the blip.
     - medium
     - iw_comparator feeds O1 from a 0.5 nA PB stack through a switch that O2 turns on as it
       falls, so the output is regenerative, with 1.3 to 2.6 mV of hysteresis at the input.
       The slowramp bench counts GOOD's rising edges and times the release from the last.
       The feed slows the falling edge: at slow the function bench's brown-outs assert at
       0.7986 V against its 0.8 V (``por:spec:function`` in ``signoff/pending``).
     - row slow_ramp_good_edges (exactly one edge on the 100 ms ramp) and slow_ramp_release,
       every corner
   * - W4
     - The logic's load on RST_N doubles the reset hold at slow on the 10 us ramp (7.28 %
       against 3.35 % with iw_strobe's RST_N input fed from a copy), because the driver's gate
       lags the supply until 0.42 V.
     - medium
     - Open, for the next issue: a power-up default on the driver's gate, or a separate
       buffer for the logic's RST_N input.
     - row reset_hold at slow
   * - W5
     - iw_ibias draws 87 nA against the specification's about 30 nA.
     - medium
     - Open. Two loop branches at the 18 nA unit that every block mirrors already take
       36 nA; the three resistor-free loops tried at 40 nA or less failed (W1). A block near
       30 nA needs a smaller unit, which rescales every block's bias and its speed rows.
     - row iq; ``bias_current`` in ``signoff/pending``
   * - W6
     - The trim bench reads the falling trip on a 1 mV/us fall; a 1 mV/ms fall asserts 2.4,
       4.3 and 0.5 mV higher (typ, slow, fast), so the code is picked on a dynamic trip.
     - minor
     - Open, for the next issue: a slower final approach, or a delay correction measured in
       the same run.
     - a brownout row for the 1 mV/ms fall, within ±2 mV (to be added with the fix)
   * - X1
     - The narrow sink's cancellation of the MOS corner holds in the kit's corner files, not in
       its process statistics, which draw the NMOS narrow-width threshold term (dphibw) apart
       from the wide one: over 60 statistical die at 27 C the drop's sigma was 15.7 mV with the
       0.3/9 sink against 11.9 mV with the two-2/10 sink; ss with ff's narrow term gave a drop
       of 492.8 mV, ff with ss's 342.0 mV, both outside the 16 codes.
     - serious
     - The sink is four 0.5/20 stacks, chosen from four widths over whole die of the kit's
       statistics (design notes, "The reference sink over the kit's statistics"): the drop's
       sigma over 60 die is 14.6 mV (16.5 mV with 0.3 um, 14.0 with 1 and 2 um), and the nine
       corner combinations (1.31:1) still fit the 16 codes, codes 0 to 15, because the
       divider was centred for it (``DROP = 0.407``). ``make statistics`` trims 100 whole die
       of the kit's statistics with mismatch and checks them at 0 and 70 C; ``make model``
       takes its MOS spread from those die and rhigh's and cap_cmim's from the kit's sigmas.
       The aim of codes 2 to 13 at the corners (``trim_centre``) is not met, by choice.
     - ``make statistics`` and ``make process`` (recorded in the README); ``make
       reference-statistics``; ``tests/test_statistical.py``, ``tests/test_vref_die.py``;
       the crossings' rows trip_fall_passives (CI)
   * - X2
     - The bias-ok flag held a die in reset for ever: ff, 70 C, typical passives, with the
       NMOS narrow-width term at its ss value, BK sat at 0.352 V and BOK at 15 µV, so OK stayed
       low and VREF clamped. The flag compared a 0.3/10 side with a 0.5/10 one and leaked
       through an off 1/1 device.
     - serious
     - Every NMOS of the flag is a 1/10 unit from NREF: half a unit into a 1/10 PMOS mirror
       against one unit degenerated by 1.18 R, which also holds BK low at any current too small
       to drop UT across its resistor, so no off leaker is needed. BOK rises at 0.44 to 0.55 of
       the regulated current over eleven combinations of corner, supply and temperature; the
       die starts in 4.16 µs.
     - corner x2_narrow of ``signoff/crossings.toml`` with row startup_x2_narrow (CI); OK at
       27, 0 and 70 C in every die of ``make statistics``
   * - X3
     - The function row's miss at slow (RST_N low at 0.7986 V against 0.8 V, core extracted)
       is not caused by the comparator's feed: without it the miss is 0.7957 V. VREF lags the
       0.1 V/µs fall at slow, where the narrow sink drew 0.61 of the unit.
     - serious
     - A probe of the brownout deck at slow (c30871a, core extracted) put VREF 23 mV behind its
       static level at the trip crossing and the overdrive's zero 0.50 µs late: VREF's load to
       VSS needs about 10 nA at 0.1 V/µs, against the sink's 9 nA. A 54 fF slew-feed cap from VDD
       to the sink's cascode source makes the cascode sink C dV/dt more on a fall, with no DC
       current and no change to the start-up (a cap on VREF itself slowed the start-up to 7.7 µs
       and was not kept); RX is clamped with VREF until OK. The comparator's feed switches moved
       to the stack's VDD end, so O1 carries no switch. With the core extracted (``.ci/run`` of
       fbb79cc) the assert at slow is 0.83 µs (1.59 µs on 4441ec0), the function bench's
       brown-outs pull RST_N low at 0.877 V at slow, and the comparator alone keeps 1.48 to
       2.22 mV of hysteresis.
       Design notes, "The assert at slow: VREF's lag, and a slew feed on the sink".
     - row function at every corner (met, out of ``signoff/pending``); row assert; row
       hysteresis of ``signoff/iw_comparator.toml`` (at least 1 mV); rows startup and
       slow_ramp_good_edges
   * - X4
     - The start-up bench printed a settle time for a dead reference (5.96 µs with OK at
       15 µV and the drop equal to the supply), and lowsupply_violations read 0 only because
       OK was low.
     - serious
     - settle_us is printed only with OK high over the last 50 µs and the drop within 0.30
       to 0.55 V, else 1000 µs with the reason; lowsupply_violations only when OK rose in
       the slow part, else 620 µs.
     - the planted fault ``tests/faults/bias_flag_held_low.patch`` (BOK held low), which the
       startup row must fail; row startup_x2_narrow
   * - X5
     - In the strobed mode the falling trip sits 7 to 9 mV above the trim bench's, so a supply
       parked 5 mV above the trimmed trip resets at the first window (typ, ff_slowpass,
       ss_fastpass): each window wakes the comparator in its bad state against the feed's
       hysteresis.
     - serious
     - The feed has a second switch, on while HELD is high: in the strobed mode HELD is the last
       sample, so each window wakes with the feed on and decides against the falling threshold;
       in the always-on mode HELD is GOOD. In the ``.ci/run`` of fbb79cc (core extracted) the
       strobed trip lies +1.14, +0.45 and +0.82 mV from the always-on one (typ, slow, fast), and
       parked 5 mV above it for 26 to 30 windows RST_N stays at 99.997 % or more. Design
       notes, "The strobed trip: the feed from the register's state".
     - rows strobe_trip (within ±2 mV) and strobe_park (at least 90 % over 20 windows) of
       ``signoff/por.toml``, benches ``strobe_trip`` and ``strobe_park``
   * - X-m1
     - minor: the slow-ramp bench threw away a 1 s run that ended 259 ns short of its stop time.
     - minor
     - A run counts as whole when it ends within a millionth of its stop time.
     - ``benches/slowramp.sp`` (rows slow_ramp_*)
   * - X-m2
     - minor: the feed's comment said 0.5 nA where the schematic at slow carried 0.26 nA.
     - minor
     - The comment gives the feed's current at the three corners from a run of the new feed
       (0.45, 0.16 and 1.3 nA, schematic) and the hysteresis it makes.
     - ``ip/iw_comparator.sp``; row hysteresis of ``signoff/iw_comparator.toml``
