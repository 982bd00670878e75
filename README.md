# iw_por

iw_por is a nanopower power-on reset and brown-out monitor for the 1.2 V core domain of an
energy-autonomous sensor node, on IHP SG13G2. It holds RST_N low while the supply ramps up,
releases it a bounded delay after the supply passes its rising trip, and pulls it low within
about a microsecond when the supply sags through the falling trip of 0.95 V, which four static
trim pins set in steps of about 16 mV. It draws about 240 nA at 1.2 V.

A beta-multiplier current reference in weak inversion biases every block. The reference is a
PMOS diode in moderate inversion, referred to VDD, whose drop (about 0.425 V) has nearly zero
temperature coefficient with the beta multiplier's current; its sink mirrors a 40 um² copy of
the bias, so that the mirror's offset does not dominate the trip spread. The comparator trips
where VDD − VREF equals the supply's share across the top of an rhigh divider, so the falling
trip is drop / (1 − r), with r the tap ratio that the trim code selects. HELD (GOOD itself in the
always-on mode) shorts a bottom segment of the divider, which gives every code the same ratio of
rising to falling trip; the string's compensation caps are sized with rhigh's own substrate
capacitance, in both states. A current-starved cap_cmim timer with a Schmitt trigger delays the
release. OK gates the whole decision path: it is high only when the supply is above about 0.6 V
and the bias has reached 50 % of its regulated current (the design value of the bias-ok flag),
and while it is low VREF is clamped to VSS. Every device is sized from EKV all-region theory on
fitted n, Kp and Early voltage (`make sizing`). The reference and the comparator are drawn
(`make layout`), and every whole-circuit row simulates their extracted netlists.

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
 │ + kick   ├────►│ drop + OK  ├─OK────┼──────────────┼──────┼─ 7 gates ──┼─────►│ Schmitt    │
 │ + BOK    ├BOK─►│ VREF clamp │    ┌─►│INM        EN │◄─EN──┤  MODE ◄────┼─ pin │HELD∧DONE∧OK│
 └────┬─────┘     └────────────┘    │  └──────────────┘      └─▲───┬──────┘      └──────┬─────┘
      │  NB, PB to mirrors   ┌──────┴───────┐                  │CK │RUN     RST_N ◄──────┘
      │                      │ iw_divider   │◄── HELD (HYS)  ┌─┴───▼──┐
      │                      │ rhigh 20 MΩ  │◄── EN          │ iw_osc │◄── PB
      │                      │              │◄── T3..T0      └────────┘
 VSS ─┴──────────────────────┴──────────────┴───────────────────────────────────────────────────
```

## Results

Figures from `make layout && signoff run signoff/por.toml` on a clean clone of commit 5b4b6f8
(2026-12-25), with iw_vref and iw_comparator extracted from their drawn layouts and iw_ibias,
iw_divider and iw_timer simulated as schematics with estimated wire loads between the cells
(signoff's table calls such a run "schematic", because not every cell is drawn). No figure here
comes from a model. The trim code is found at 27 C for each process corner (codes 7, 3 and 12 at
typ, slow and fast) and kept at the corner's supply and temperature. The corners are typ (tt,
1.2 V, 27 C), slow (ss, 1.08 V, 0 C) and fast (ff, 1.32 V, 70 C).

| row | limit | typ | slow | fast | state |
|---|---|---|---|---|---|
| falling trip after trim | 920–980 mV | 942.9 mV | 958.9 mV | 960.2 mV | met |
| hysteresis | 60–140 mV | 77.0 mV | 81.6 mV | 75.3 mV | met |
| reset hold, 10 us ramp, codes 0 and 15 | ≤ 10 % | 0.0036 % | 3.33 % | 0.0035 % | met |
| reset hold, 1 ms ramp, codes 0 and 15 | ≤ 10 % | 0.0003 % | 0.0004 % | 0.0028 % | met |
| release after 1.15 V, 10 us ramp, codes 0 / 15 | 5–50 us | 20.4 / 22.4 us | 35.5 / 38.2 us | 9.3 / 10.9 us | met |
| assert at 0.1 V/us | ≤ 3 us | 1.12 us | 1.19 us | 0.82 us | met |
| quiescent current at 1.2 V (budget 250 nA) | ≤ 500 nA | 239.6 nA | – | – | met |
| untrimmed trip sigma, 30 samples, code 8 | ≤ 15 mV | 8.79 mV | – | – | met |
| dips at 1.08 V, 150 mV / 100 ns at 1 MHz (stretch) | ≥ 10 % | 99.8 % | 99.7 % | 99.8 % | met |
| trip drift at 0 / 70 C (stretch) | ±15 mV | +1.4 / −1.5 mV | +4.0 / −7.1 mV | −4.3 / +12.0 mV | met |
| function, whole sequence | 0 misses | 0 | 0 | 0 | met |
| start-up settle after 0.9 V, 10 us ramp | ≤ 5 us | 3.80 us | 4.42 us | 3.68 us | met |
| start-up settle after 0.9 V, 1 ms ramp | ≤ 5 us | 0 us | 0 us | 0 us | met |
| 100 ms ramp: reset hold until GOOD (project row) | ≤ 10 % | 0.0003 % | 0.00003 % | 0.0028 % | met |
| 100 ms ramp: release after GOOD (project row) | 5–50 us | 17.4 us | 29.5 us | 8.8 us | met |
| 100 ms ramp: GOOD against the static rising trip (project row) | ±5 mV | −1.1 mV | −1.4 mV | −0.8 mV | met |
| trip at codes 0 / 15, 27 C (reach) | – | 840 / 1076 mV | 909 / 1164 mV | 778 / 996 mV | recorded |
| model against transistors | ±10 mV | – | – | – | not built |
| logic bench, reset test, flow | – | – | – | – | not built |

The start-up figure of 0 on the 1 ms ramp means that the bias and the drop were settled before
the supply reached 0.9 V. On the 10 us ramp GOOD rises late rather than early: at typ it rises at
1.164 V for code 0 and 1.320 V for code 15 (static rising trips 0.907 and 1.161 V), because the
reference is valid only about 4 us after the supply passes 0.9 V; at slow it rises at the end of
the ramp. The release, timed from 1.15 V, stays inside its window at every corner.

The untrimmed row's 30 samples read 8.79 mV; `make mismatch` (the same row on 200 samples, seed
7, drawn core extracted, on the same clone) reads σ = 8.93 mV, with trips from 937.5 to
978.8 mV. Before the reference sink and the comparator's pair were resized, 200 samples read
12.9 mV (design notes, "Untrimmed spread led by the reference sink's mirror").

### The drawn core

Each drawn cell has a configuration of kind analog of its own, with the three corners and one row
on that block alone, biased by iw_ibias (schematic) and loaded by its next stage.

Figures from `signoff run signoff/iw_vref.toml` and `signoff run signoff/iw_comparator.toml` on
the same clone (extracted netlists; both runs end in SIGNOFF PASS):

| cell | DRC (kit's main and maximal decks) | LVS | area | wiring | row | typ | slow | fast |
|---|---|---|---|---|---|---|---|---|
| iw_vref | no violation | 28 devices, 7 ports match | 1339 um² | 67.2 fF | drop VDD − VREF, 380–475 mV | 426.1 mV | 463.2 mV | 399.4 mV |
| iw_comparator | no violation | 20 devices, 8 ports match | 931 um² | 46.9 fF | input crossing at 45 mV/us to GOOD, ≤ 1.5 us | 0.63 us | 0.79 us | 0.46 us |

The drop's limits are the drops that the 16 trim codes bring to a 0.95 V trip (376 to 480 mV by
the divider's tap ratios), 4 to 5 mV inside them. The comparator's limit is its share of the
3 us assert budget. Each configuration holds a planted layout slip, caught by its LVS: in
iw_comparator one half of the INP side of the pair takes INM at its gate
(`tests/faults/comparator_pair_crossed.patch`), in iw_vref the sink cascode's gate is wired to
NB in place of its bias VC (`tests/faults/vref_cascode_gate.patch`). Signoff runs no density
or antenna rules on these cells, and no mismatch on their own benches.

The input pair of iw_comparator (both series halves a side) is a common-centroid array with a
dummy at each end, and its PMOS load (two parallel halves a side) is matched the same way. In
iw_vref the reference diode's three units share one diffusion row between dummies, and the sink
stands beside its cascode. Every dummy is in the schematic too, shorted. Each cell has a ptap row
for its NMOS and a 1 um ntap strip in every well. The pictures are rendered from the built GDS by
`layout/render.py`:

![iw_vref](doc/iw_vref.png)

![iw_comparator](doc/iw_comparator.png)

### Crossings of the ranges

`make crossings` ran the shortest bench of each block once at the crossings that the
specification's ranges allow, with the drawn core extracted, on a clean clone of commit 5b4b6f8
(with the layout scripts' temp-folder change of the next commit, which draws the same cells).
Each corner keeps the trim code found at 27 C for its process and passives. The trim, ramp and
reset rows sweep their own supply, so at those rows ff_hot_low equals fast and ss_cold_high
equals slow.

| crossing | process, supply, temp, passives | start-up ≤ 5 us | trip after trim 920–980 mV (code) | hysteresis | assert ≤ 3 us | release 5–50 us | iq (recorded) |
|---|---|---|---|---|---|---|---|
| ss_hot | ss, 1.08 V, 70 C, wcs | 4.31 us | 947.8 mV (3) | 78.4 mV | 1.17 us | 23.3 / 25.6 us | 225 nA |
| ff_cold | ff, 1.32 V, 0 C, bcs | 3.85 us | 943.9 mV (12) | 75.6 mV | 0.93 us | 14.8 / 16.4 us | 304 nA |
| ff_hot_low | ff, 1.08 V, 70 C, bcs | 2.21 us | 960.2 mV (12) | 75.3 mV | 0.81 us | 9.3 / 10.9 us | 458 nA |
| ss_cold_high | ss, 1.32 V, 0 C, wcs | **5.09 us** | 958.9 mV (3) | 81.6 mV | 1.34 us | 35.5 / 38.2 us | 157 nA |
| ss_fastpass | ss, 1.08 V, 0 C, res and cap bcs | 3.53 us | 979.5 mV (0) | 79.9 mV | 0.93 us | **code 15 never released** | 266 nA |
| ff_slowpass | ff, 1.32 V, 70 C, res and cap wcs | 4.38 us | **897.2 mV (15)** | 73.4 mV | 1.28 us | 19.3 / 21.0 us | 293 nA |

Reset was held on the 10 us ramp at every crossing (at most 3.33 %). Three cases miss and stand
in `signoff/pending`. At ss_cold_high the reference's drop enters its 2 % band 5.09 us after the
supply passes 0.9 V, 0.09 us late, after the bias itself at 4.67 us. With passives against
transistors the trim runs out of reach: the bias current follows rhigh's corner, and the drop
with it, so the untrimmed trip at code 8 spans 1.385:1 over these two crossings against the trim's
1.28:1. At ff with slow passives code 15 trips at 902 mV at 27 C, and at ss with fast passives
code 0 trips at 985 mV at 27 C and code 15's rising trip (1.352 V) lies above the 1.32 V supply,
so the ramp bench's code-15 release never comes. The crossings run found two more faults that
are mended: the start-up row missed at 1.32 V (5.41 and 5.46 us, schematic) while the OK detector hung on NB,
and the divider's compensation left out rhigh's substrate capacitance (design notes).

### The whole of CI

`.ci/run` on a clean clone of commit a4f0a17, with the shared folder beside it and an empty HOME,
on 8 cores, took 559 s of wall time: pytest (63 tests passed), `make layout`, then
`signoff run` on iw_comparator and iw_vref (both SIGNOFF PASS, each with its layout fault caught)
and on por (SIGNOFF OPEN: every failure is on the pending list; the planted timer fault caught).
Its figures are identical to the run above.

Every miss and every part not built yet is in `signoff/pending`, which CI prints. Not done yet:
the Python error and noise model (`make model`, row model_trip and its planted fault), the strobed
brown-out mode (iw_strobe, iw_osc, the logic bench, reset test and flow rows, the logic fault),
the datasheet (`make datasheet`), and a bias nearer the specification's 30 nA (iw_ibias draws
87 nA, 36 of it in the output buffers that keep the start-up row met). The specification also asks
for two of the kit's rules (LU.b and the wide-metal spacing) measured by a script of the
project's own. The sign-off's DRC runs the kit's main and maximal decks, which hold both rules,
and the project writes no second check of what its sign-off checks; the item stays open as
`rule_scripts`.

## Ports

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V core domain, 0 to 1.32 V, 0 to 70 C |
| T3..T0 | input, static | trim code, binary; the falling trip rises about 16 mV a code |
| MODE | input, static | 0 = always-on, 1 = strobed brown-out detection; read only while RST_N = 0 |
| RST_N | output | low = reset; drives 50 fF, low below 10 % of the supply from a 0.4 V supply on |

| cell | ports (in order) | job | design current at 1.2 V, typ |
|---|---|---|---|
| iw_ibias | VDD VSS NB PB BOK | beta multiplier (8:1 with a cascode on the ratio-8 side, 3.25 MΩ rhigh), NB and PB buffered outside the loop, start-up kick, bias-ok flag | 18 nA a unit: 36 nA core, 36 nA buffers, 5 nA cascode bias, 10 nA flag |
| iw_vref | VDD VSS NB PB BOK VREF OK | PMOS-diode drop below VDD, cascoded sink from NB, OK detector on its own NB copy, VREF clamp; drawn | 45 nA |
| iw_divider | VDD VSS T0 T1 T2 T3 HYS EN VTAP | 20 MΩ rhigh string, 16 geometric taps, transmission-gate tree, HYS-switched segment, EN switch at the string's VSS end, compensation caps sized with rhigh's substrate capacitance | 60 nA while EN = 1 |
| iw_comparator | VDD VSS INP INM NB PB EN GOOD | NMOS pair in moderate inversion, two stages, GOOD = 1 while INP > INM; EN = 0 cuts both stages and a weak pull-up holds GOOD at 0; drawn | 27 nA, 45 nA while GOOD = 0 |
| iw_timer | VDD VSS NB PB GOOD OK RST_N | 18 nA into 0.52 pF, Schmitt trigger, delayed DONE, RST_N = GOOD ∧ DONE ∧ OK (GOOD is HELD at the top) | 18 nA while timing, leakage after |
| iw_osc | VDD VSS NB PB RUN CK | strobe oscillator: one charge current from PB steered into an off-phase ramp (2.02 pF) and a window ramp (0.16 pF), starved detectors biased from PB while RUN = 1, NAND latch; CK = 1 is the window | 3.8 nA running, 58 pA stopped |
| iw_strobe | VDD VSS CK MODE RST_N GOOD EN HELD RUN | `rtl/iw_strobe.sv`, synthesised by the kit's stock flow to a latch, a flip-flop and seven gates; `ip/iw_strobe.sp` is its netlist over the kit's standard cells | 1.0 nA leakage at typ (MODE = 0) |
| iw_por | VDD VSS T0 T1 T2 T3 MODE RST_N | the top, wiring and estimated wire loads between the cells | see the current table |

BOK is a port added to the architecture's iw_ibias and iw_vref, because the reset must not
depend on a ratio of two mirrors that holds at any current (design notes, "GOOD before the
bias on a 10 us ramp"). PB reaches iw_comparator's port list but no device in it, and NB reaches
iw_osc's but no device in it: hung on NB, the oscillator's sinks slowed the bias's start-up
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
200 samples (seed 7), `make crossings` runs the shortest benches at the crossings of the ranges
(`benches/crossings.toml`), `make model` fits the model at the three corners and runs its
2,000-sample yield estimate (`build/model/yield.md`), and `make datasheet` runs the sign-off
and the model and collects every figure into `doc/datasheet.md` and its curves
(`doc/gen_datasheet.py`). These are too long for CI; their results are recorded here.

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
| `model/` | the trip model (`trip.py`), its measurements, the yield estimate, and `benches.toml` for `make model` |
| `layout/` | one gdstk script a drawn cell, and `render.py` for the pictures in `doc/` |
| `benches/` | ngspice decks, the trim pick that they include (`trim_pick.inc`), the command benches (`trim.py`, `model.py`, `logic.py`), and the crossings configuration |
| `sizing/` | the EKV sizing tool and `devices.toml`, the choice of ID, IF and L for every device |
| `signoff/` | `por.toml`, the locked limits `por.limits.toml`, `iw_vref.toml`, `iw_comparator.toml`, and `pending` |
| `tests/` | pytest tests and the Icarus benches (`logic/`); `cases/` holds the inputs they write; `faults/` the planted faults |
| `doc/` | the datasheet and its generator, the design notes, the design review record, and the pictures |
