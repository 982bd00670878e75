# Design review findings and what guards them

The plan was reviewed once before design (findings R1 to R11) and once more later (cases S1
and S2, in the design review record). This table names, for each
finding, the bench, row or test that would show it and its state on the schematic. Figures
come from the signoff run named in the README's results table (schematic) unless the row says
otherwise; R3's static trips and R8's release times are extra figures of the ramp, brownout and
function benches in that run.

| # | finding, short | guarded by | first figure at typ | state |
|---|---|---|---|---|
| R1 | GOOD before the bias and VREF are valid | startup bench's slow 0.4–1.0 V sweep (`lowsupply_violations`), rows reset_hold (10 us and 1 ms, codes 0 and 15) | 0 us of VREF above VTAP with OK high on the slow sweep at every corner; hold 0.0036 % (10 us), 0.0007 % (1 ms) | fixed in the circuit: OK = threshold detector ∧ bias-ok flag, VREF clamped low until OK (design notes); figures in the README table |
| R2 | divider tap lag of 1.8 us | row assert at every corner | assert 0.30 us | fixed: ratio-matched cap_cmim compensation of the string (GOOD = 1 state); the string's own capacitance is in the kit's rhigh model |
| R3 | hold window and trips taken from the ramp under test | ramp bench (static rising trip from a slow ramp, then the {tramp} ramp from 0 V); brownout bench (static falling trip from a slow segment) | static rising trip 0.904 V (code 0) and 1.157 V (code 15), GOOD first high at 1.029 and 1.131 V on the 10 us ramp; static falling trip 0.943 V (code 7) | built as specified; at code 15 on the 10 us ramp GOOD rises 26 mV below the static rising trip, and RST_N stays low through the release delay (row reset_hold); the cause of the early GOOD is not analysed yet |
| R4 | trim reach ±110 mV | trim bench prints `trip_code0_mv` and `trip_code15_mv` at each corner; `tests/test_trim.py` | trip 840 mV at code 0, 1076 mV at code 15 | geometric taps (`ip/gen_divider.py`); reach and untrimmed corner shift in the README table; the untrimmed shift at slow and fast exceeds the ±50 mV aim |
| R5 | mismatch budget on the limit | row untrimmed_spread (30 samples) | σ 14.3 mV over 30 samples | met; the figure moves by about 2 mV with the netlist's device order (design notes), so the margin is thin |
| R6 | assert path below the headroom floor | brownout bench continues to 0.4 V and prints `vdd_assert_v`; OK threshold 0.69 V at ss 0 C | asserted at 0.913 V on the 0.1 V/us fall (0.879 V at slow) | measured at every corner |
| R7 | leakage at ff, 70 C | rows trip_fall and release at fast; iq recorded at fast with `signoff sim signoff/por.toml iq --corner fast` (415 nA at ff, 70 C, 1.2 V, commit b5ad9f6, schematic) | trip after trim 961.3 mV at fast; iq 415 nA at fast | switches on nA nodes are short-channel devices, which have the higher threshold and lower leakage in this kit; the trip drift at fast, 70 C is +12.5 mV, inside the stretch row's ±15 mV |
| R8 | recovery from a deep brown-out | rows function_typ and function (brown-out to 0.4 V, dip during the delay) | function: 0 misses (release 17.9, 18.5 and 19.7 us, dip restart +7.5 us) | the start-up kick re-arms on every supply rise; bias-ok holds it until regulation |
| R9 | strobed mode switching off the only comparator | logic bench and function in both modes | – | not built yet (iw_strobe), listed in signoff/pending |
| R10 | hysteresis aim at its ceiling | row hysteresis at every corner; rising trip in the trim bench | hysteresis 71.1 mV | a GOOD-switched bottom segment sets a constant ratio (1.075) at every code |
| R11 | strong inversion out of reach | `tests/test_sizing_netlist.py` checks every device against its sizing entry and the model's range | all 161 devices match their entries | mirrors at IF 0.16–0.6 with W ≥ 0.5 um; higher IF only by series stacks of separate instances |
