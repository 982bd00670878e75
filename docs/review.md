# Design review findings and what guards them

The plan was reviewed once before design (findings R1 to R11) and once more later (cases S1
and S2, in the design review record, doc/design_review.rst). This table names, for each
finding, the bench, row or test that would show it and its state on the schematic. Figures
come from the signoff run named in the README's results table unless a note says otherwise.

| # | finding, short | guarded by | state |
|---|---|---|---|
| R1 | GOOD before the bias and VREF are valid | startup bench's slow 0.4–1.0 V sweep (`lowsupply_violations`), rows reset_hold (10 us and 1 ms, codes 0 and 15) | fixed in the circuit: OK = threshold detector ∧ bias-ok flag, VREF clamped low until OK (design notes); figures in the README table |
| R2 | divider tap lag of 1.8 us | row assert at every corner | fixed: ratio-matched cap_cmim compensation of the string (GOOD = 1 state); the string's own capacitance is in the kit's rhigh model |
| R3 | hold window and trips taken from the ramp under test | ramp bench (static rising trip from a slow ramp, then the {tramp} ramp from 0 V); brownout bench (static falling trip from a slow segment) | built as specified |
| R4 | trim reach ±110 mV | trim bench prints `trip_code0_mv` and `trip_code15_mv` at each corner; `tests/test_trim.py` | geometric taps (`ip/gen_divider.py`); reach and untrimmed corner shift in the README table; the untrimmed shift at slow and fast exceeds the ±50 mV aim |
| R5 | mismatch budget on the limit | row untrimmed_spread (30 samples) | measured; see the README table |
| R6 | assert path below the headroom floor | brownout bench continues to 0.4 V and prints `vdd_assert_v`; OK threshold 0.69 V at ss 0 C | measured at every corner |
| R7 | leakage at ff, 70 C | rows trip_fall and release at fast; iq recorded at fast by the iq bench at that corner | switches on nA nodes are short-channel devices, which have the higher threshold in this kit; the trip drift at fast is a stretch row |
| R8 | recovery from a deep brown-out | rows function_typ and function (brown-out to 0.4 V, dip during the delay) | the start-up kick re-arms on every supply rise; bias-ok holds it until regulation |
| R9 | strobed mode switching off the only comparator | logic bench and function in both modes | not built yet (iw_strobe), listed in signoff/pending |
| R10 | hysteresis aim at its ceiling | row hysteresis at every corner; rising trip in the trim bench | a GOOD-switched bottom segment sets a constant ratio (1.075) at every code |
| R11 | strong inversion out of reach | `tests/test_sizing_netlist.py` checks every device against its sizing entry and the model's range | mirrors at IF 0.16–0.6 with W ≥ 0.5 um; higher IF only by series stacks of separate instances |
