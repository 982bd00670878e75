# iw_por

iw_por is a nanopower power-on reset and brown-out monitor for the 1.2 V core domain of an
energy-autonomous sensor node, on IHP SG13G2. It holds RST_N low while the supply ramps up,
releases it a bounded delay after the supply passes its rising trip, and pulls it low within
about a microsecond when the supply sags through the falling trip of 0.95 V, which four static
trim pins set in steps of about 16 mV. It draws about 150 nA at 1.2 V.

A beta-multiplier current reference in weak inversion biases every block. The reference is a
PMOS diode in moderate inversion, referred to VDD, whose drop (about 0.425 V) has nearly zero
temperature coefficient with the beta multiplier's current. The comparator trips where
VDD − VREF equals the supply's share across the top of an rhigh divider, so the falling trip is
drop / (1 − r), with r the tap ratio that the trim code selects. GOOD shorts a bottom segment
of the divider, which gives every code the same ratio of rising to falling trip. A
current-starved cap_cmim timer with a Schmitt trigger delays the release. OK gates the whole
decision path: it is high only when the supply is above about 0.6 V and the bias has reached
55 % of its regulated current (the design value of the bias-ok flag), and while it is low VREF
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

Figures from `signoff run signoff/por.toml` at commit 0c0a7b5 (2026-12-25), schematic netlists
with estimated wire loads; nothing is drawn or extracted yet, and no figure here comes from the
model. The trim code is found at 27 C for each process corner (codes 7, 3 and 11 at typ, slow
and fast) and kept at the corner's supply and temperature.

| row | limit | typ | slow | fast | state |
|---|---|---|---|---|---|
| falling trip after trim | 920–980 mV | 943.7 mV | 949.4 mV | 969.3 mV | met |
| hysteresis | 60–140 mV | 74.6 mV | 75.6 mV | 75.2 mV | met |
| reset hold, 10 us ramp, codes 0 and 15 | ≤ 10 % | 0.0035 % | 3.43 % | 0.0034 % | met |
| reset hold, 1 ms ramp, codes 0 and 15 | ≤ 10 % | 0.0003 % | 0.0004 % | 0.0028 % | met |
| release after 1.15 V, 10 us ramp, codes 0 / 15 | 5–50 us | 17.3 / 19.6 us | 30.5 / 33.5 us | 7.9 / 9.7 us | met |
| assert at 0.1 V/us | ≤ 3 us | 0.90 us | 0.87 us | 0.63 us | met |
| quiescent current at 1.2 V (budget 250 nA) | ≤ 500 nA | 147.8 nA | – | – | met |
| untrimmed trip sigma, 30 samples, code 8 | ≤ 15 mV | 11.2 mV | – | – | met |
| dips at 1.08 V, 150 mV / 100 ns at 1 MHz (stretch) | ≥ 10 % | 99.8 % | 99.7 % | 99.8 % | met |
| trip drift over 0 and 70 C (stretch) | ±15 mV | +0.4 / +1.4 mV | +3.9 / −6.3 mV | −6.5 / +21.4 mV | missed at fast, 70 C |
| function, whole sequence | 0 misses | 0 | 0 | 0 | met |
| start-up settle after 0.9 V, 10 us ramp | ≤ 5 us | 15.2 us | 14.1 us | 12.2 us | missed |
| start-up settle after 0.9 V, 1 ms ramp | ≤ 5 us | 0 us | 0 us | 87.1 us | missed at fast |
| trip at codes 0 / 15, 27 C (reach) | – | 838 / 1081 mV | 899 / 1159 mV | 786 / 1015 mV | recorded |
| model against transistors | ±10 mV | – | – | – | not built |
| logic bench, reset test, flow | – | – | – | – | not built |

The whole of CI (`.ci/run` on a clean clone, 8 cores) took 6 minutes of wall time, of which the
signoff run is about 4.6 minutes; the record is in the closing note of each landing. Every miss
and every part not built yet is in `signoff/pending`, which CI prints.

## Ports

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V core domain, 0 to 1.32 V, 0 to 70 C |
| T3..T0 | input, static | trim code, binary; the falling trip rises about 16 mV a code |
| RST_N | output | low = reset; drives 50 fF, low below 10 % of the supply from a 0.4 V supply on |

| cell | ports (in order) | job | design current at 1.2 V, typ |
|---|---|---|---|
| iw_ibias | VDD VSS NB PB BOK | beta multiplier (8:1, 7.1 MΩ rhigh), start-up kick, bias-ok flag | 18 nA core, 10 nA flag |
| iw_vref | VDD VSS NB PB BOK VREF OK | PMOS-diode drop below VDD, cascoded sink, OK detector, VREF clamp | 27 nA |
| iw_divider | VDD VSS T0 T1 T2 T3 GOOD VTAP | 20 MΩ rhigh string, 16 geometric taps, transmission-gate tree, GOOD-switched segment, ratio-matched cap_cmim | 60 nA |
| iw_comparator | VDD VSS INP INM NB PB EN GOOD | NMOS pair in moderate inversion, two stages, GOOD = 1 while INP > INM | 27 nA, 45 nA while GOOD = 0 |
| iw_timer | VDD VSS NB PB GOOD OK RST_N | 18 nA into 0.38 pF, Schmitt trigger, delayed DONE, RST_N = GOOD ∧ DONE ∧ OK | 18 nA while timing, leakage after |
| iw_por | VDD VSS T0 T1 T2 T3 RST_N | the top, wiring and estimated wire loads | 150 nA (148 nA measured, row iq) |

BOK is a port added to the architecture's iw_ibias and iw_vref, because the reset must not
depend on a ratio of two mirrors that holds at any current (docs/design-notes.md).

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
