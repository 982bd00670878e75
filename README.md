# iw_por

iw_por is a nanopower power-on reset and brown-out monitor for the 1.2 V core domain of an
energy-autonomous sensor node, on IHP SG13G2. It holds RST_N low while the supply ramps up,
releases it a bounded delay after the supply passes its rising trip, and pulls it low within
about a microsecond when the supply sags through the falling trip of 0.95 V, which four static
trim pins set in steps of about 16 mV. It draws about 220 nA at 1.2 V.

A beta-multiplier current reference in weak inversion biases every block. The reference is a
PMOS diode in moderate inversion, referred to VDD, whose drop (about 0.425 V) has nearly zero
temperature coefficient with the beta multiplier's current. The comparator trips where
VDD − VREF equals the supply's share across the top of an rhigh divider, so the falling trip is
drop / (1 − r), with r the tap ratio that the trim code selects. GOOD shorts a bottom segment
of the divider, which gives every code the same ratio of rising to falling trip. A
current-starved cap_cmim timer with a Schmitt trigger delays the release. OK gates the whole
decision path: it is high only when the supply is above about 0.6 V and the bias has reached
50 % of its regulated current (the design value of the bias-ok flag), and while it is low VREF
is clamped to VSS. Every device is sized
from EKV all-region theory on fitted n, Kp and Early voltage (`make sizing`).

```
 VDD ─┬──────────────┬────────────────────┬─────────────────────┬───────────┐
      │              │                    │                     │           │
 ┌────┴─────┐ NB  ┌──┴─────────┐ VREF  ┌──┴───────────┐  GOOD ┌──┴──────────┐│
 │ iw_ibias ├────►│ iw_vref    ├──────►│INP           ├──────►│ iw_timer    ├┴─► RST_N
 │ beta mult│ PB  │ PMOS diode │       │ iw_comparator│   │   │ 20 nA→cmim  │   (50 fF)
 │ + kick   ├────►│ drop + OK  ├─OK────┼──────────────┼───┼──►│ Schmitt     │
 │ + BOK    ├BOK─►│ VREF clamp │    ┌─►│INM    EN = 1 │   │   │ GOOD∧DONE∧OK│
 └────┬─────┘     └────────────┘    │  └──────────────┘   │   └─────────────┘
      │                      ┌──────┴───────┐             │
      │ NB, PB to mirrors    │ iw_divider   │◄── GOOD ────┘ (hysteresis segment)
      │                      │ rhigh 20 MΩ  │◄── T3..T0
 VSS ─┴──────────────────────┴──────────────┴───────────────────────────────────────
```

## Results

Figures from `signoff run signoff/por.toml` on a clean clone of commit b5ad9f6 (2026-12-25),
schematic netlists with estimated wire loads; nothing is drawn or extracted yet, and no figure
here comes from the model. The trim code is found at 27 C for each process corner (codes 7, 3
and 12 at typ, slow and fast) and kept at the corner's supply and temperature. The corners are
typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C) and fast (ff, 1.32 V, 70 C).

| row | limit | typ | slow | fast | state |
|---|---|---|---|---|---|
| falling trip after trim | 920–980 mV | 943.2 mV | 959.3 mV | 961.3 mV | met |
| hysteresis | 60–140 mV | 71.1 mV | 72.0 mV | 73.1 mV | met |
| reset hold, 10 us ramp, codes 0 and 15 | ≤ 10 % | 0.0036 % | 3.42 % | 0.0035 % | met |
| reset hold, 1 ms ramp, codes 0 and 15 | ≤ 10 % | 0.0007 % | 0.0006 % | 0.0028 % | met |
| release after 1.15 V, 10 us ramp, codes 0 / 15 | 5–50 us | 18.7 / 20.0 us | 32.8 / 34.5 us | 8.2 / 9.3 us | met |
| assert at 0.1 V/us | ≤ 3 us | 0.30 us | 0.64 us | −0.035 us | met |
| quiescent current at 1.2 V (budget 250 nA) | ≤ 500 nA | 218.3 nA | – | – | met |
| untrimmed trip sigma, 30 samples, code 8 | ≤ 15 mV | 14.3 mV | – | – | met |
| dips at 1.08 V, 150 mV / 100 ns at 1 MHz (stretch) | ≥ 10 % | 99.8 % | 99.7 % | 99.8 % | met |
| trip drift at 0 / 70 C (stretch) | ±15 mV | +1.0 / −0.8 mV | +3.9 / −6.5 mV | −5.0 / +12.5 mV | met |
| function, whole sequence | 0 misses | 0 | 0 | 0 | met |
| start-up settle after 0.9 V, 10 us ramp | ≤ 5 us | 3.61 us | 3.91 us | 3.89 us | met |
| start-up settle after 0.9 V, 1 ms ramp | ≤ 5 us | 0 us | 0 us | 0 us | met |
| trip at codes 0 / 15, 27 C (reach) | – | 840 / 1076 mV | 909 / 1164 mV | 778 / 997 mV | recorded |
| model against transistors | ±10 mV | – | – | – | not built |
| logic bench, reset test, flow | – | – | – | – | not built |

At fast the reset asserts 35 ns before the supply falls through the static falling trip that
the same deck finds on a slow segment: at 0.1 V/us the trip sits about 3.5 mV higher than the
static one. The untrimmed sigma moves by about 2 mV when the netlist's device order changes
(design notes), so its margin is thinner than the figure alone shows. The start-up figure of 0
on the 1 ms ramp means that the bias and the drop were settled before the supply reached
0.9 V. The dips bench holds code 8, whose falling trip at fast (888 mV) lies below the dips'
0.93 V floor, so there it does not test the trimmed part. Copies of the bench with the trim pins
tied to the trimmed codes (7, 3 and 12) were run once with `signoff sim` on clones of commit
8935715: 99.77 %, 99.72 % and 99.81 % at typ, slow and fast, the same figures as code 8.

The whole of CI (`.ci/run` on a clean clone of commit b2c3073 with an empty HOME, 8 cores)
took 214 s of wall time, of which the signoff run is about 3.4 minutes (its spec check 181 s)
and gave the same figures as the run above. Every miss and every part not built yet is in
`signoff/pending`, which CI prints.

## Ports

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V core domain, 0 to 1.32 V, 0 to 70 C |
| T3..T0 | input, static | trim code, binary; the falling trip rises about 16 mV a code |
| RST_N | output | low = reset; drives 50 fF, low below 10 % of the supply from a 0.4 V supply on |

| cell | ports (in order) | job | design current at 1.2 V, typ |
|---|---|---|---|
| iw_ibias | VDD VSS NB PB NREF BOK | beta multiplier (8:1 with a cascode on the ratio-8 side, 3.25 MΩ rhigh), NB and PB buffered outside the loop, start-up kick, bias-ok flag | 18 nA a unit: 36 nA core, 36 nA buffers, 5 nA cascode bias, 10 nA flag |
| iw_vref | VDD VSS NB PB NREF BOK VREF OK | PMOS-diode drop below VDD, cascoded sink, OK detector, VREF clamp | 27 nA |
| iw_divider | VDD VSS T0 T1 T2 T3 GOOD VTAP | 20 MΩ rhigh string, 16 geometric taps, transmission-gate tree, GOOD-switched segment, ratio-matched cap_cmim | 60 nA |
| iw_comparator | VDD VSS INP INM NB PB EN GOOD | NMOS pair in moderate inversion, two stages, GOOD = 1 while INP > INM | 27 nA, 45 nA while GOOD = 0 |
| iw_timer | VDD VSS NB PB GOOD OK RST_N | 18 nA into 0.52 pF, Schmitt trigger, delayed DONE, RST_N = GOOD ∧ DONE ∧ OK | 18 nA while timing, leakage after |
| iw_por | VDD VSS T0 T1 T2 T3 RST_N | the top, wiring and estimated wire loads | 220 nA (218 nA measured, row iq) |

BOK is a port added to the architecture's iw_ibias and iw_vref, because the reset must not
depend on a ratio of two mirrors that holds at any current (design notes, "GOOD before the
bias on a 10 us ramp").
NREF, the bias loop's own NMOS gate, is a port added to the same two cells: the reference
sink must match the loop's diode, while every other load hangs on the buffered NB and PB so
that the loop settles within the start-up row.

## Use

Two commands do all the set-up on a fresh machine with the tools below:

    make sim                 # every bench at the typical corner, with its table; make sim CORNER=slow
    make test                # pytest, then signoff run on each configuration in signoff/

`make sizing` prints the fits and the gm/ID, gm/gds and fT tables from ngspice sweeps of
sg13_lv_nmos and sg13_lv_pmos, then one table a block of each device's ID, IF, gm/ID, W and L,
and checks every device in `ip/` against it. `make divider` rewrites `ip/iw_divider.sp` from
`ip/gen_divider.py`. `make layout`, `make model` and `make datasheet` are not built yet.

The project needs ngspice (45) with the kit's OSDI models, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11 with numpy and pytest (installed by `make`), and `signoff`, the
project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list.

Every simulation runs with reltol 3e-5, abstol 1e-14 A, chgtol 1e-16 and gear integration
(`[spice]` in `signoff/por.toml`): the default tolerances are coarse for branches of a few nA
and stopped runs with "timestep too small" on NB. rshunt = 1e13 Ω adds 0.1 pA per volt at
every node for the same reason.

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one hand-written subcircuit a block; `iw_divider.sp` is written by `gen_divider.py` |
| `benches/` | ngspice decks, and the trim search (`trim.py`), a command bench |
| `sizing/` | the EKV sizing tool and `devices.toml`, the choice of ID, IF and L for every device |
| `signoff/` | `por.toml`, the locked limits `por.limits.toml`, and `pending` |
| `tests/` | pytest tests; `cases/` holds the inputs they write; `faults/` the planted faults |
| `docs/`, `doc/` | design notes, the review findings and what guards them, the design review record |
