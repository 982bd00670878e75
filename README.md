# iw_por

iw_por is a nanopower power-on reset and brown-out monitor for the 1.2 V core domain of an
energy-autonomous sensor node, on IHP SG13G2. It holds RST_N low while the supply ramps up,
releases it a bounded delay after the supply passes its rising trip, and pulls it low within
about a microsecond when the supply sags through the falling trip of 0.95 V, which four static
trim pins set in steps of about 16 mV. It draws about 245 nA at 1.2 V, and about 170 nA with
the brown-out comparison strobed (MODE = 1).

A beta-multiplier current reference in weak inversion biases every block. The reference is a
PMOS diode in moderate inversion, referred to VDD, whose drop (about 0.41 V) has nearly zero
temperature coefficient with the beta multiplier's current. Its sink copies the bias through four
0.5 um NMOS stacks. Their threshold moves a little further with the MOS corner than the wide NB
diode's, so the sink draws less at ss and more at ff and cancels part of the diode's own corner
shift, enough for the 4-bit trim to reach every combination of MOS corner and passives; over
whole die of the kit's process statistics, which draw the narrow-width term apart, they spread
the drop almost as little as a sink of the NB diode's own width. A 54 fF cap from VDD to the
sink's cascode source (a slew feed) makes the sink draw what VREF's load needs on a falling
supply, so VREF follows a fast sag at every corner. The comparator, regenerative through a small
switched feed that HELD also holds on (so a strobed window decides at the always-on falling
threshold), trips where VDD − VREF equals the
supply's share across the top of an rhigh divider, so the falling trip is drop / (1 − r), with r
the tap ratio that the trim code selects. HELD (GOOD itself in the always-on mode) shorts a
bottom segment of the divider, which gives every code the same ratio of rising to falling trip;
the string's compensation caps are sized with rhigh's own substrate capacitance, in both states.
A current-starved cap_cmim timer with a Schmitt trigger delays the release. OK gates the whole
decision path: it is high only when the supply is above about 0.6 V and the bias has reached
50 % of its regulated current (the design value of the bias-ok flag), and while it is low VREF is
clamped to VSS. Every device is sized from EKV all-region theory on fitted n, Kp and Early
voltage (`make sizing`). The reference and the comparator are drawn (`make layout`), and every
whole-circuit row simulates their extracted netlists.

With MODE = 1 the brown-out comparison is strobed once the node is released. iw_osc, a
nanopower relaxation oscillator from the bias, makes a window of about 73 us every 1 ms (typ);
the divider (cut at its VSS end) and the comparator are on only in the window, and iw_strobe's
register samples GOOD at its end. The register is set while the node is in reset, and the timer
and the divider's hysteresis switch see the register (HELD), so a released node keeps the lower
trip between windows. While RST_N is low, and always with MODE = 0, iw_strobe passes GOOD
straight to the timer and holds EN high, so power-up and recovery never wait for the
oscillator. OK, the timer and the reset driver stay on in both modes.

```
 VDD ─┬──────────────┬────────────────────┬───────────────────────────┬───────────┐
      │              │                    │                           │           │
 ┌────┴─────┐ NB  ┌──┴─────────┐ VREF  ┌──┴───────────┐ GOOD ┌────────┴───┐ HELD ┌─┴──────────┐
 │ iw_ibias ├────►│ iw_vref    ├──────►│INP           ├─────►│ iw_strobe  ├─────►│ iw_timer   ├─► RST_N
 │ beta mult│ PB  │ PMOS diode │       │ iw_comparator│      │ latch, reg,│      │ 18 nA→cmim │  (50 fF)
 │ + kick   ├────►│ drop + OK  ├─OK────┼──────────────┼──────┼─ 6 gates ──┼─────►│ Schmitt    │
 │ + BOK    ├BOK─►│ VREF clamp │    ┌─►│INM        EN │◄─EN──┤  MODE ◄────┼─ pin │HELD∧DONE∧OK│
 └────┬─────┘     └────────────┘    │  └──────────────┘      └─▲───┬──────┘      └──────┬─────┘
      │  NB, PB to mirrors   ┌──────┴───────┐                  │CK │RUN     RST_N ◄──────┘
      │                      │ iw_divider   │◄── HELD (HYS)  ┌─┴───▼──┐
      │                      │ rhigh 20 MΩ  │◄── EN          │ iw_osc │◄── PB
      │                      │              │◄── T3..T0      └────────┘
 VSS ─┴──────────────────────┴──────────────┴───────────────────────────────────────────────────
```

## Results

Figures from `.ci/run` on a clean clone of commit fbb79cc (2026-12-26), which ran `make layout`
and `signoff run` on each configuration, with iw_vref and iw_comparator extracted from their
drawn layouts and iw_ibias, iw_divider, iw_timer, iw_osc and iw_strobe (the flow's synthesised
netlist over the kit's standard cells) simulated as schematics with estimated wire loads
between the cells; signoff's table calls such a run "schematic", because not every cell is
drawn. The model's row compares the model with these transistors. The trim code is found at
27 C for each process corner (codes 7, 4 and 10 at typ, slow and fast) and kept at the corner's
supply and temperature. The corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C) and fast
(ff, 1.32 V, 70 C). por, iw_vref and iw_comparator end in **SIGNOFF PASS**; crossings ends in
SIGNOFF OPEN (the start-up row at ss_cold_high, pending).

| row | limit | typ | slow | fast |
|---|---|---|---|---|
| falling trip after trim | 920–980 mV | 948.6 mV | 956.9 mV | 963.1 mV |
| hysteresis | 60–140 mV | 81.9 mV | 82.9 mV | 82.4 mV |
| reset hold, 10 us ramp, worst of codes 0 and 15 | ≤ 10 % | 0.0082 % | 7.3 % | 0.0045 % |
| reset hold, 1 ms ramp, worst of codes 0 and 15 | ≤ 10 % | 0.00035 % | 0.00087 % | 0.0028 % |
| release after 1.15 V, 10 us ramp, latest of codes 0 and 15 | 5–50 us | 22.0 us | 36.8 us | 11.1 us |
| assert at 0.1 V/us | ≤ 3 us | 0.72 us | 0.83 us | 0.56 us |
| quiescent current at 1.2 V, MODE = 0 | ≤ 500 nA | 242.4 nA | – | 483.2 nA (project row iq_fast) |
| untrimmed trip sigma, 30 samples, code 8 | ≤ 15 mV | 8.36 mV | – | – |
| dips at 1.08 V, 150 mV / 100 ns at 1 MHz (stretch) | ≥ 10 % | 99.8 % | 99.7 % | 99.8 % |
| trip drift at 0 / 70 C (stretch) | ±15 mV | +3.0 / -4.4 mV | +6.5 / -11.1 mV | -3.2 / +9.2 mV |
| function, whole sequence, MODE = 0 | 0 misses | 0 | 0 | 0 |
| start-up settle after 0.9 V, 10 us ramp | ≤ 5 us | 3.63 us | 4.95 us | 2.33 us |
| start-up settle after 0.9 V, 1 ms ramp | ≤ 5 us | 0 us | 0 us | 0 us |
| model against transistors, falling trip | ±10 mV | -1.46 mV | -1.28 mV | -1.64 mV |
| logic bench failures / reset test unknown outputs | 0 / 0 | 0 / 0 | – | – |
| flow: route violations, setup / hold slack (slow and fast, 5 % derate) | 0, ≥ 0 ns | 0, 999.9 / 14.85 ns | – | – |
| 100 ms ramp: reset hold until GOOD (project row) | ≤ 10 % | 0.017 % | 5.8e-05 % | 0.018 % |
| 100 ms ramp: release after GOOD's last rising edge (project row) | 5–50 us | 17.6 us | 29.6 us | 8.9 us |
| 100 ms ramp: GOOD against the static rising trip (project row) | ±5 mV | -1.1 mV | -1.3 mV | -1.3 mV |
| 100 ms ramp: GOOD's rising edges through half the supply (project row) | exactly 1 | 1 | 1 | 1 |

The function row is met at every corner with margin: its two brown-outs pull RST_N low at a
supply of 0.877 V at slow (0.878 V at typ, 0.908 V at fast), against the bench's 0.8 V; on
4441ec0 it was 0.8001 V at slow (design review X3). The reference's sink now carries a 54 fF slew
feed from VDD to its cascode's source, which sinks C dV/dt more from VREF on a falling supply, so
VREF follows a 0.1 V/us fall where the sink's 9 nA at ss and 0 C alone could not; and the
comparator's feed switches sit at the VDD end of its stack, off O1 (design notes, "The assert at
slow: VREF's lag, and a slew feed on the sink").

The start-up figure of 0 on the 1 ms ramp means that the bias and the drop were settled before
the supply reached 0.9 V. On the 10 us ramp GOOD rises late rather than early, because the
reference is valid only about 4 us after the supply passes 0.9 V; the release, timed from
1.15 V, stays inside its window at every corner. The reset hold at slow on the 10 us ramp reads
7.3 % against 3.3 % before the logic joined the top: the peak lies where the supply passes
0.4 V, where the reset driver's pull-down is in weak inversion, and RST_N now also drives
iw_strobe's latch and gate (a probe run of the ramp bench's deck on the CI run of ce0864f showed
RST_N at 30 mV at 0.40 V and below 1 mV from 0.42 V); the coupling through those inputs is the
likely cause and was not traced further (design review W4). The always-on current at fast (ff,
70 C, 1.2 V) includes about 32 nA of logic leakage.

The untrimmed row's 30 samples read 8.36 mV on fbb79cc. `make mismatch` (the same row on 200
samples, seed 7, on a clean clone of fbb79cc after its `.ci/run`; 22 min of wall time, 131
CPU-minutes) reads σ = 9.63 mV, against 8.93 mV on commit 5b4b6f8, before the reference's
redesign; the row's limit is 15 mV.

### Whole die of the kit's process statistics

`make statistics` (`signoff sim benches/statistics.toml statistics --samples 100 --seed 1 -j 6`,
then `python3 benches/statistical.py --summary build/statistics --expect 100`) draws 100 whole die,
seeds 10001 to 10100, from the kit's process-statistics sections for MOS, rhigh and cap_cmim
together with each model's mismatch (`benches/die.py`), runs six die side by side, trims each
with the core extracted at 27 C by the trim bench's own search, and keeps the code at 0 and 70 C,
where it also checks that OK rises. On commit 2d05f41, whose circuit, layouts and statistics benches
are those of fbb79cc, it took 87 min of wall time (285 CPU-minutes) at four die side by side
(`make statistics DIE=100 JOBS=4`), on 8 cores shared with `.ci/run` of fbb79cc:

| figure | result |
|---|---|
| die that no code trims to 950 ± 30 mV at 27 C | 0 of 100 |
| die whose OK never rises (27, 0 or 70 C) | 0 of 100 |
| die whose trimmed trip leaves 920–980 mV at 0 or 70 C | 0 of 100 (farthest 974.8 mV, seed 10100 at 70 C) |
| untrimmed trip, code 8, 27 C: mean, sigma | 964.7 mV, 34.97 mV |
| the drop where GOOD falls, code 8, 27 C: mean, sigma | 412.5 mV, 14.60 mV |

The untrimmed sigma here is the process's and the mismatch's together, which the trim takes out;
the specification's untrimmed row is mismatch alone. Seed 10100 is one of the two die that the
old bias-ok flag held in reset for ever (design review X2); it now trims to code 3. The reference
alone on the same kind of die is `make reference-statistics` (60 die, schematic, the drop's
sigma and the dead die; `benches/vref_die.py`), which chose the sink (design notes, "The
reference sink over the kit's statistics").

### The strobed brown-out mode

Project rows of `signoff/por.toml` on the same run, whole circuit with MODE = 1 (strobe bench)
and iw_osc biased by iw_ibias (iw_osc bench); schematic, with the drawn core extracted.


| row | limit | typ | slow | fast |
|---|---|---|---|---|
| power-up in MODE = 1: release after GOOD | 5–50 us | 19.1 us | 30.0 us | 10.4 us |
| rising edges of RST_N to 100 us after release (T2) | exactly 1 | 1 | 1 | 1 |
| lowest RST_N at 1.00 V, first window (S2) | ≥ 90 % | 100.00 % | 100.00 % | 100.00 % |
| lowest RST_N at 1.00 V, after windows at the supply (S2) | ≥ 90 % | 100.00 % | 100.00 % | 100.00 % |
| 1 mV/us sag: latency over period + window (T1) | ≤ 1 | 0.18 | 0.50 | 0.50 |
| supply parked at 0.80 V: highest RST_N (T1) | ≤ 10 % | 5e-06 % | 2e-06 % | 0.00015 % |
| sag to 0.5 V in an off phase, back to 0.93 V: highest RST_N (T3) | ≤ 10 % | 0.0001 % | 0.0003 % | 0.0008 % |
| mean supply current over a period, MODE = 1 (T4) | ≤ 500 nA | 170.4 nA | 103.0 nA | 411.4 nA |
| strobed falling trip minus the always-on one (X5) | ±2 mV | +1.14 mV | +0.45 mV | +0.82 mV |
| supply parked 5 mV above the always-on trip, 20 windows: lowest RST_N (X5) | ≥ 90 % | 99.998 % | 99.998 % | 99.997 % |
| iw_osc window | ≥ 30 us (≥ 65 us slow) | 73.3 us | 104.0 us | 43.0 us |
| iw_osc period | 400–2500 us | 996 us | 1395 us | 589 us |
| iw_osc period over window | 10–20 | 13.6 | 13.4 | 13.7 |
| iw_osc first period against later | ±20 % | -0.24 % | -0.19 % | -0.30 % |
| iw_osc stop, RUN falling to CK low | ≤ 1 us | 0.00020 us | 0.00032 us | 0.00068 us |
| iw_osc running / stopped, typ | ≤ 5 nA / ≤ 100 pA | 3.77 nA / 58 pA | – | – |
| iw_osc CK during a 10 us ramp with RUN = 0 | ≤ 10 % | 1.33 % | 2.13 % | 1.23 % |

The strobe bench finds the trim code in MODE = 0 (the strap is driven by the bench), then powers
up in MODE = 1. Its sags are placed from the first off phase, and it prints no figure unless a
window ends inside each segment at 1.00 V (the first window, with the register at its set value,
and a later one, after windows at the corner's supply). The 1 mV/us sag asserted RST_N 196, 743
and 319 us after the supply passed 0.98 V (typ, slow, fast), at the end of the next window.
In the Icarus bench the same cases pass on the RTL and on the synthesised gates (row
logic_bench), and the reset test finds no unknown output on either (row logic_reset).

The rows strobe_trip and strobe_park (design review X5) run benches of their own, each with its
trim pick and its own always-on falling trip (MODE = 0, 0.01 mV/us from 20 mV above a coarse trip). The strobe_trip bench
lowers the supply from 8 mV above that trip in MODE = 1, by 1 mV each 1.2 first off phases (about
0.8 mV a window), and takes the strobed trip
midway between the supply at the last window that read good and at the first that read bad
(always-on trips of 950.6, 960.6 and 964.9 mV at typ, slow and fast, the strobed ones 1.1, 0.5
and 0.8 mV above). The strobe_park bench holds the supply 5 mV above the always-on trip for 21
estimated periods (26 to 30 windows) and reads the lowest RST_N. In the strobed mode the
comparator's feed is held on by HELD, the last sample, so each window decides against the
always-on falling threshold rather than from the comparator's off state.

Current table, at each corner's own supply and temperature unless noted (nA):

| line | typ | slow | fast | from |
|---|---|---|---|---|
| whole circuit, MODE = 0, 1.2 V, released (rows iq, iq_fast) | 242.4 | – | 483.2 | iq bench |
| whole circuit, MODE = 1, mean over one period (row strobe_iq) | 170.4 | 103.0 | 411.4 | strobe bench |
| iw_strobe leakage, MODE = 0, released | 1.05 | 0.08 | 32.2 | strobe bench, logic alone |
| iw_strobe leakage, MODE = 1, off phase | 1.31 | 0.09 | 45.7 | strobe bench, logic alone |
| iw_osc running, mean over one period | 3.77 | 1.81 | 11.9 | iw_osc bench |
| iw_osc stopped | 0.058 | 0.013 | 1.92 | iw_osc bench |

The strobed current at typ is 170 nA against the plan's aim of 150 nA; the always-on part
(bias about 95 nA, reference 45 nA, timer and logic) is most of it.

### The model and its yield

The model (`model/`) writes the falling trip as (drop(T, V) − offset(T)) / (1 − r(code)), the
rising trip with the ratio of the string with its hysteresis segment in, the drop's temperature
curve fitted at 0, 27 and 70 C, and the comparator's edges. Its command bench `model` fits it at
each corner from block runs in the same run and simulates the whole circuit at the code that the
model picks: the model's falling trip lies 1.46, 1.28 and 1.64 mV below the transistors' (typ,
slow, fast; row model_trip, ±10 mV; CI run of fbb79cc). The trip's noise is an estimate from `.noise` of the
reference, the tap and the comparator, integrated over the comparator's first-stage bandwidth,
with the comparator held half a mV inside its high state: 0.6 to 2.7 mV rms on the supply over
the nine process combinations of `make model`.

`make model` (`python3 -m model fit-and-yield --config model/benches.toml --jobs 2 --statistics
build/statistics/fit.json`, seed 7) fits the model from block runs at the nine combinations of
MOS corner and passives and at two more with cap_cmim alone, and draws 2,000 samples. The
process is three variables, the MOS corner and rhigh's and cap_cmim's sheet values, on axes with
the kit's corners at ±3; every fitted figure is interpolated through the runs (quadratic in each
variable, with the cross terms). rhigh and cap_cmim are drawn with the kit's statistical sigmas
(0.9996 and 0.99 on those axes), and the MOS variable's mean and sigma come from the die of
`make statistics`: their untrimmed trip, less the model's own mismatch and passives, over the
model's slope of that trip per unit of the MOS variable (`model/spread.py`); die with OK low or a
trip not found fail their share of the samples. `make model STATISTICS=` draws the old way, each
variable N(0, 1).
Each sample also draws a supply in 1.08 to 1.32 V, a temperature in 0 to 70 C, noise, and the
mismatch of its own MOS corner. Each sample's code is picked on its own trips at 27 C by the trim
bench's own search, so a sample that no code brings inside 0.95 V ± 30 mV, or whose rising trip
lies above its supply, fails; `tests/test_model.py` holds a sample outside the trim's reach and
one never released, and requires both to count as failures.

`make model` ran on commit 2d05f41 (the circuit, layouts and model benches of fbb79cc) right after
that clone's `make statistics`, on 8 cores shared with the `.ci/run` of fbb79cc and `make
mismatch`: 2582 s of wall time for 344 ngspice runs, two at a time. 100 block samples at each of
ss, tt and ff give σ of the drop 2.68, 2.81 and 2.95 mV, of the comparator's edge 2.90, 2.53 and
2.06 mV and of the tap ratio at code 8 about 415 ppm, with no sample whose reference was not in
regulation. The die put the MOS variable at a mean of -0.003 and a sigma of 1.06, and the model's
untrimmed trip over that draw (mean 965.2 mV, sigma 34.43 mV) matches the die's (964.7 and 34.97
mV). Result: 0 failing samples in 2,000 (100.00 % pass; fewer than 0.15 % fail at 95 %
confidence), trips after trim from 933.7 to 964.9 mV, codes 0 to 15 picked (7 the most often).
The trim's reach ends 4.10σ of the drawn process from its centre. Untrimmed at code 8 (tt, 27 C,
mismatch alone) the model reads σ = 8.80 mV, against 9.63 mV on the transistors (`make
mismatch`, 200 samples).
The fitted figures, the failures by cause and by process region, and the picked codes are in
`build/model/yield.md`.

### The datasheet

`make datasheet` runs the sign-off, `make statistics` and the model and writes `doc/datasheet.md`
and its curves (`doc/trip_temperature.png`, `doc/trip_code.png`, `doc/corners.png`) with
`doc/gen_datasheet.py`; each figure there is marked model, schematic, core extracted, extracted
or logic and flow, and the page names its runs and commit. On this design its three
prerequisites were run on their own and the recipe after them: the sign-off by the `.ci/run` of
fbb79cc, `make statistics` and `make model` on 2d05f41 (the same circuit, layouts and the benches
that they run), then `python3 doc/gen_datasheet.py --build <clone of fbb79cc>/build` with those
two folders copied into that build folder. A single standalone `make datasheet`, which would run
all three again one after another, was not run.

### The drawn core

Each drawn cell has a configuration of kind analog of its own, with the three corners and one row
on that block alone, biased by iw_ibias (schematic) and loaded by its next stage.

Figures from `signoff run signoff/iw_vref.toml` and `signoff run signoff/iw_comparator.toml` in
the `.ci/run` of fbb79cc, on the layouts of the slew feed and the VDD-end switches (extracted
netlists; both runs end in SIGNOFF PASS):

| cell | DRC (kit's main and maximal decks) | LVS | area | wiring | row | typ | slow | fast |
|---|---|---|---|---|---|---|---|---|
| iw_vref | no violation | 39 devices, 7 ports match | 2576 um² | 114.3 fF | drop VDD − VREF, 380–456 mV | 412.2 mV | 436.1 mV | 400.7 mV |
| iw_comparator | no violation | 30 devices, 9 ports match | 964 um² | 58.4 fF | input crossing at 45 mV/us to GOOD, ≤ 1.5 us | 0.71 us | 0.86 us | 0.60 us |
| | | | | | EN falling to GOOD falling (90 %), ≥ 15 ns | 33.4 ns | 48.5 ns | 26.2 ns |
| | | | | | hysteresis on a 0.02 mV/us sweep, HELD tied to GOOD, ≥ 1 mV | 2.22 mV | 1.48 mV | 2.12 mV |

The drop's limits lie inside the drops that the 16 trim codes bring to a 0.95 V trip (360 to
460 mV by the tap ratios of the divider centred for 0.407 V): the upper one 4 mV inside, the
lower one kept at 380 mV from the divider centred for 0.425 V (376 to 480 mV then), since a limit
is only ever tightened. The comparator's crossing limit is its share
of the 3 us assert budget; its off delay is the hold time that iw_strobe's register needs, since
it samples GOOD on the edge that drops EN (the flow's SDC takes 15 ns as GOOD's minimum input
delay). The off-state pull-up (a 0.15/10 PMOS) is drawn in the PMOS row beside the second stage. Each configuration holds a planted layout slip, caught by its LVS: in
iw_comparator one half of the INP side of the pair takes INM at its gate
(`tests/faults/comparator_pair_crossed.patch`), in iw_vref the sink cascode's gate is wired to
NB in place of its bias VC (`tests/faults/vref_cascode_gate.patch`). Signoff runs no density
or antenna rules on these cells, and no mismatch on their own benches.

The input pair of iw_comparator (both series halves a side) is a common-centroid array with a
dummy at each end, and its PMOS load (two parallel halves a side) is matched the same way. In
iw_vref the reference diode's two units share one diffusion row between dummies, and the sink's
four stacks share one diffusion row between dummies, beside its cascode; the OK detector's
pull-down is a stack of four wide units in the logic's row. The slew cap sits over that pull-down
beside the sink's east RX column, and RX's clamp stands on the column itself. In iw_comparator the
hysteresis stack stands over the second stage, its O1 end on that stage's gate line. The feed's two
switches sit at the top of the PMOS row, and HELD's inverter in a column east of it. Every dummy is in the schematic too, shorted. Each cell has a ptap row
for its NMOS and a 1 um ntap strip in every well. The pictures are rendered from the built GDS by
`layout/render.py`:

![iw_vref](doc/iw_vref.png)

![iw_comparator](doc/iw_comparator.png)

### The trim over process

`make process` runs the trim bench at 27 C at the nine combinations of MOS corner and passives
(rhigh and cap_cmim at the same corner), with the drawn core extracted, on commit f814d72. The
falling trip at code 0 and the code picked, in mV:

| MOS corner | rhigh and cap wcs | typical | bcs |
|---|---|---|---|
| ss | 888.3 (code 4) | 917.1 (2) | 958.4 (0) |
| tt | 814.1 (9) | 844.1 (7) | 886.8 (4) |
| ff | 732.3 (15) | 763.6 (13) | 808.2 (10) |

Every combination picks a code whose trip lies inside 0.95 V ± 30 mV (938.4 to 958.4 mV). The nine
span 1.309:1 against the trim's 1.280:1, which the ±30 mV window stretches to 1.357:1 at code 0.
The reference's sink (four 0.5 um stacks) was chosen over whole die of the kit's statistics
rather than on these corners (design review X1; design notes, "The reference sink over the kit's
statistics"): the 0.3 um sink before it spanned 1.211:1 here but spread the drop more over the
die. So the codes run from 0 to 15 rather than the aimed 2 to 13 (`trim_centre` in
`signoff/pending`), with 21.6 mV left at ss with fast passives and 18.4 mV at ff with slow ones.
The divider is centred for this sink (`DROP = 0.407` in `ip/gen_divider.py`); tt with typical
passives picks code 7.

### Crossings of the ranges

`make crossings` ran the shortest bench of each block once at the crossings that the
specification's ranges allow, with the drawn core extracted, on the circuit of commit c3e7fbc
(the run began on 79861b5, which differs only in the model bench). Each corner keeps the trim
code found at 27 C for its process and passives. The trim, ramp and reset rows sweep their own
supply, so at those rows ff_hot_low equals fast and ss_cold_high equals slow. The table is from
the narrow reference sink and the old bias-ok flag; `make crossings` was not rerun on the 0.5 um
sink, the one-width flag or the slew feed, and only the crossings' rows of `signoff/crossings.toml`
ran on them, in CI (fbb79cc): start-up 5.16 us at ss_cold_high (pending) and 3.62 us at
x2_narrow, trip after trim 955.9 and 934.4 mV and hysteresis 80.9 and 80.8 mV at ss_fastpass and
ff_slowpass.

| crossing | process, supply, temp, passives | start-up ≤ 5 us | trip after trim 920–980 mV (code) | hysteresis | assert ≤ 3 us | release 5–50 us, codes 0 / 15 | iq (recorded) | iw_osc window ≥ 30 us |
|---|---|---|---|---|---|---|---|---|
| ss_hot | ss, 1.08 V, 70 C, wcs | 4.70 us | 948.9 mV (8) | 83.2 mV | 1.50 us | 22.1 / 24.4 us | 221 nA | **no result** |
| ff_cold | ff, 1.32 V, 0 C, bcs | 3.43 us | 936.5 mV (8) | 84.6 mV | 0.94 us | 14.9 / 17.0 us | 316 nA | 58.5 us |
| ff_hot_low | ff, 1.08 V, 70 C, bcs | 1.97 us | 955.5 mV (8) | 82.3 mV | 0.86 us | 9.6 / 11.5 us | 500 nA | 36.7 us |
| ss_cold_high | ss, 1.32 V, 0 C, wcs | **5.06 us** | 963.1 mV (8) | 85.8 mV | 1.88 us | 34.0 / 36.7 us | 153 nA | 125.8 us |
| ss_fastpass | ss, 1.08 V, 0 C, res and cap bcs | 3.75 us | 946.3 mV (3) | 81.4 mV | 1.17 us | 17.0 / 19.0 us | 260 nA | 49.2 us |
| ff_slowpass | ff, 1.32 V, 70 C, res and cap wcs | 3.87 us | 942.1 mV (14) | 83.4 mV | 1.29 us | 19.4 / 21.5 us | 331 nA | 87.3 us |

The trip after trim is met at all six crossings, and so is the release at both ends of the
trim at ss_fastpass, where code 15 was never released before the reference's sink was redrawn.
Reset was held on the 10 us ramp at every crossing (at most 7.36 %, at ss_fastpass; review W4 is
about that peak). Two cases stand in `signoff/pending`. At ss_cold_high the bias reaches 10 % of
its settled current 5.06 us after the supply passes 0.9 V, because its loop overshoots after the
kick (design notes, "Start-up at ss, 1.32 V, 0 C"); CI runs that row (`signoff/crossings.toml`).
At ss_hot the oscillator bench stopped at 1.07 ms with "timestep too small" on the bias node
NREF, so the window has no figure there; iw_osc and iw_ibias did not change in this issue, and
the cause was not traced. The period over window read 13.34 to 13.74 at the other five.

`signoff/crossings.toml` also holds the die of review X2 as a corner, x2_narrow: ff, 1.32 V,
70 C, typical passives, with the NMOS narrow-width threshold term `sg13g2_lv_nmos_dphibw` at its
mos_ss value (1.329), a combination that the kit's statistics draw and its corners do not. The
start-up row is held there (startup_x2_narrow), so CI runs it; the bias-ok flag of two channel
widths never rose on that die (design notes, "The bias-ok flag on one channel width").

### The whole of CI

`.ci/run` on a clean clone of commit fbb79cc, with the shared folder beside it and an empty HOME,
on 8 cores shared with `make statistics` (four die at a time) and then the model's block runs,
took 3566 s of wall time (59 min) and 261 CPU-minutes (the shell's `time`: 260 user, 1.4
system), and exited 0: pytest (144 tests passed), `make layout`, then `signoff run` on crossings
(SIGNOFF OPEN: the start-up row at ss_cold_high, pending, 5.16 us; x2_narrow, trip and hysteresis
at ss_fastpass and ff_slowpass met), iw_comparator and iw_vref (both SIGNOFF PASS, each with its
layout fault caught) and por (SIGNOFF PASS: 40 of 40 rows met, its four planted faults caught).
The strobe_park bench (13 to 16 min a corner here) and the strobe bench (13 to 16 min) set the run's length.
`.ci/run` on a clean clone of 168bc1a (fbb79cc with the documents, the datasheet and its
generator's mismatch line after it), with an empty HOME, on an otherwise idle machine, took
2627 s of wall time (44 min) and 222 CPU-minutes (220 user, 1.3 system), exited 0, and ended with
the same verdicts (pytest 145 passed; por 40 of 40 rows; crossings open only on
startup_cold_high, 5.16 us). After it the strobe benches' two always-on passes were made one
(benches/strobed_start.inc); `signoff sim` of strobe_trip at the three corners and strobe_park at
fast read the same figures, and `.ci/run` was not repeated on that change.

The planted faults, each a patch that signoff applies to a copy:

| fault | slip | caught by |
|---|---|---|
| `timer_discharge_polarity.patch` | the timer's discharge switch is driven by START, not its complement, so reset is never released | row function_typ |
| `divider_hysteresis_piece.patch` | a piece of the hysteresis segment ends on the string's bottom, halving the segment; the model's hysteresis moves from 75.1 to 39.3 mV (model bench's block part, typ) | row hysteresis (46.6 to 49.2 mV over the corners) |
| `strobe_held_reset_zero.patch` | iw_strobe's register is reset to 0, not set to 1; with this logic the node then never releases | row logic_bench |
| `comparator_pair_crossed.patch` | in iw_comparator's layout one half of the INP side takes INM | LVS of iw_comparator |
| `vref_cascode_gate.patch` | in iw_vref's layout the sink cascode's gate goes to NB | LVS of iw_vref |
| `bias_flag_held_low.patch` | the bias-ok buffer's output PMOS has its source on VSS, so BOK never rises, OK stays low and VREF stays clamped | row startup (1000 us, the bench's miss, at typ, slow and fast on both ramps) |

Open items, all in `signoff/pending`, which CI prints: the start-up at ss, 0 C, 1.32 V misses by
0.16 us (crossings, above); the nine corner combinations pick codes 0 to 15 rather than the aimed 2
to 13 (`trim_centre`, above); iw_ibias draws about 95 nA against the specification's about 30 nA,
36 of it in the output buffers that keep the start-up row met and 18 in the bias-ok flag; the
oscillator's window has no figure at ss_hot. The specification also asks for two of the kit's
rules (LU.b and the wide-metal spacing) measured by a script of the project's own. The sign-off's
DRC runs the kit's main and maximal decks, which hold both rules, and the project writes no second
check of what its sign-off checks; the item stays open as `rule_scripts`.

## Ports

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V core domain, 0 to 1.32 V, 0 to 70 C |
| T3..T0 | input, static | trim code, binary; the falling trip rises about 16 mV a code |
| MODE | input, static | 0 = always-on, 1 = strobed brown-out detection; read only while RST_N = 0 |
| RST_N | output | low = reset; drives 50 fF, low below 10 % of the supply from a 0.4 V supply on |

| cell | ports (in order) | job | design current at 1.2 V, typ |
|---|---|---|---|
| iw_ibias | VDD VSS NB PB BOK | beta multiplier (8:1 with a cascode on the ratio-8 side, 3.25 MΩ rhigh), NB and PB buffered outside the loop, start-up kick, bias-ok flag | 18 nA a unit: 36 nA core, 36 nA buffers, 5 nA cascode bias, 18 nA flag |
| iw_vref | VDD VSS NB PB BOK VREF OK | PMOS-diode drop below VDD, cascoded sink from NB in four 0.5 um stacks that cancel part of the diode's corner shift, OK detector on its own NB copy, VREF clamp, a slew feed cap on the sink's cascode source; drawn | 45 nA |
| iw_divider | VDD VSS T0 T1 T2 T3 HYS EN VTAP | 20 MΩ rhigh string, 16 geometric taps, transmission-gate tree, HYS-switched segment, EN switch at the string's VSS end, compensation caps sized with rhigh's substrate capacitance | 60 nA while EN = 1 |
| iw_comparator | VDD VSS INP INM NB PB EN GOOD HELD | NMOS pair in moderate inversion, two stages, GOOD = 1 while INP > INM; a feed from PB into the first stage's output (0.16 to 1.3 nA over the corners), switched at its VDD end by the second's output or by HELD, makes it regenerative with 1.5 to 2.2 mV of hysteresis (extracted, alone); EN = 0 cuts both stages and a weak pull-up holds GOOD at 0; drawn | 27 nA, 45 nA while GOOD = 0 |
| iw_timer | VDD VSS NB PB GOOD OK RST_N | 18 nA into 0.52 pF, Schmitt trigger, delayed DONE, RST_N = GOOD ∧ DONE ∧ OK (GOOD is HELD at the top) | 18 nA while timing, leakage after |
| iw_osc | VDD VSS NB PB RUN CK | strobe oscillator: one charge current from PB steered into an off-phase ramp (2.02 pF) and a window ramp (0.16 pF), starved detectors biased from PB while RUN = 1, NAND latch; CK = 1 is the window | 3.8 nA running, 58 pA stopped |
| iw_strobe | VDD VSS CK MODE RST_N GOOD EN HELD RUN | `rtl/iw_strobe.sv`, synthesised by the kit's stock flow to a latch, a flip-flop, six gates and a tie cell; `ip/iw_strobe.sp` is its netlist over the kit's standard cells | 1.0 nA leakage at typ (MODE = 0) |
| iw_por | VDD VSS T0 T1 T2 T3 MODE RST_N | the top, wiring and estimated wire loads between the cells | see the current table |

BOK is a port added to the architecture's iw_ibias and iw_vref, because the reset must not
depend on a ratio of two mirrors that holds at any current (design notes, "GOOD before the
bias on a 10 us ramp"). NB reaches iw_osc's port list but no device in it: hung on NB, the oscillator's sinks slowed the bias's start-up
(design notes, "Strobe oscillator: its sinks off NB").

iw_strobe's logic, with strobing = MODE latched in reset ∧ RST_N:

| MODE | RST_N | EN (divider and comparator) | HELD (timer's GOOD, divider's HYS) | RUN (iw_osc) |
|---|---|---|---|---|
| 0 | any | 1 | GOOD | 0 |
| 1 | 0 | 1 | GOOD | 0 |
| 1 | 1 | CK (1 in each window) | register: set to 1 while not strobing, loaded with GOOD as CK falls | 1 |

HELD is written as register ∧ (GOOD ∨ strobing), one a21oi gate after synthesis, so it cannot
glitch when strobing begins with GOOD = 1. GOOD falls about 20 ns after EN, through the
comparator's weak pull-up, so the register that samples GOOD on the edge that drops EN keeps
its hold time; the flow's SDC carries this as GOOD's minimum input delay.

## Use

Two commands do all the set-up on a fresh machine with the tools below:

    make sim                 # every bench at the typical corner, with its table; make sim CORNER=slow
    make test                # pytest, make layout, then signoff run on each configuration in signoff/

`make sizing` prints the fits and the gm/ID, gm/gds and fT tables from ngspice sweeps of
sg13_lv_nmos and sg13_lv_pmos, then one table a block of each device's ID, IF, gm/ID, W and L,
and checks every device in `ip/` against it. `make divider` rewrites `ip/iw_divider.sp` from
`ip/gen_divider.py`, and `make strobe` rewrites `ip/iw_strobe.sp` from the stock flow's synthesis
of `rtl/iw_strobe.sv` (`flow/strobe_spice.py`); a test fails when either file is stale.
`make logic` runs the Icarus bench and reset test, and `make flow` the stock OpenROAD flow on
iw_strobe (both are also command benches of `signoff/por.toml`). `make layout` writes
`build/gds/iw_vref.gds` and `build/gds/iw_comparator.gds` from the gdstk scripts in `layout/`,
which take each device from the kit's KLayout PCells. `make mismatch` runs the untrimmed row on
200 samples (seed 7), `make crossings` runs the shortest benches at the six crossings of the
ranges (`benches/crossings.toml`), `make process` runs the trim bench at the nine combinations
of MOS corner and passives at 27 C (`benches/process.toml`) and prints the codes picked, `make
statistics` draws 100 whole die from the kit's process statistics with mismatch (seeds 10001 on,
six at a time), trims each at 27 C with the trim bench's search, keeps the code at 0 and 70 C,
and lists the die out of the trim's reach, with OK low, or outside 920–980 mV
(`benches/statistics.toml`, `benches/statistical.py`; `build/statistics/summary.md` and the
model's `fit.json`), `make reference-statistics` runs the reference alone on 60 such die
(schematic; the drop's sigma, the sink's share of the unit and the dead die; `benches/vref_die.toml`),
`make model` fits the model over the MOS corner and the passives and runs
its 2,000-sample yield estimate over the process spread of `make statistics`
(`build/model/yield.md`; `make model STATISTICS=` falls back to the kit's corners at 3σ), and
`make datasheet` runs the sign-off, `make statistics` and the model and
collects every figure into `doc/datasheet.md` and its curves (`doc/gen_datasheet.py`). These are
too long for CI; their results are recorded here. CI runs the crossings' project rows that came
close (`signoff/crossings.toml`).

The project needs ngspice (45) with the kit's OSDI models, the IHP SG13G2 kit under
`$PDK_ROOT` with its standard cells, KLayout with the kit's PCell library, Magic and Netgen (for
signoff's extraction and LVS), Icarus Verilog, Yosys and OpenROAD with the stock
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 with numpy, pytest, gdstk and matplotlib
(installed by `make`), and `signoff`, the project's sign-off tool. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Every simulation runs with reltol 3e-5, abstol 1e-14 A, chgtol 1e-16 and gear integration
(`[spice]` in `signoff/por.toml`): the default tolerances are coarse for branches of a few nA
and stopped runs with "timestep too small" on NB. rshunt = 1e13 Ω adds 0.1 pA per volt at
every node for the same reason, and trtol = 1 because the edges of the logic and of iw_osc's
detectors kick the bias loop, where the default truncation tolerance stopped runs (the trim bench
at slow, on the release edge); it costs about 40 % more time a run. The strobe bench's supply has 100 pF of decoupling behind its 10 Ω,
because the string's compensation caps recharge at each window's start.

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one subcircuit a block; `iw_divider.sp` is written by `gen_divider.py`, `iw_strobe.sp` by `flow/strobe_spice.py`, the others are hand-written |
| `rtl/` | `iw_strobe.sv`, the strobed mode's logic |
| `flow/` | the stock OpenROAD flow's configuration, constraints and script for iw_strobe, and the SPICE writer |
| `model/` | the trip model (`trip.py`), its measurements, the process interpolation (`process.py`), the process spread from the statistical die (`spread.py`), the yield estimate, and `benches.toml` for `make model` |
| `layout/` | one gdstk script a drawn cell, and `render.py` for the pictures in `doc/` |
| `benches/` | ngspice decks, the trim pick that they include (`trim_pick.inc`), the command benches (`trim.py`, `model.py`, `logic.py`, `statistical.py`, `vref_die.py`), the crossings configuration for `make crossings`, `process.toml` for `make process`, `statistics.toml` and the die library writer `die.py` for `make statistics`, `vref_die.toml` and `vref_die.py` for `make reference-statistics` |
| `sizing/` | the EKV sizing tool and `devices.toml`, the choice of ID, IF and L for every device |
| `signoff/` | `por.toml`, the locked limits `por.limits.toml`, `iw_vref.toml`, `iw_comparator.toml`, `crossings.toml` (the crossings' project rows, run by CI), and `pending` |
| `tests/` | pytest tests and the Icarus benches (`logic/`); `cases/` holds the inputs they write; `faults/` the planted faults |
| `doc/` | the datasheet and its generator, the design notes, the design review record, and the pictures |
