# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from
schematic runs at the corner named, on the development decks of the time unless a bench is named.
Entries stand in the order they were met, so "now" in an entry means the design at that time;
a later entry can change it.

## Reference overshoot after the start-up kick
On a 10 us ramp at typ, VREF rose to 1.19 V at the end of the ramp and took 10 us to settle back
to 0.60 V. The start-up node was discharged only by a short-channel mirror of NB, about 1 nA, so
the start-up device kept pulling PB low for about 10 us and the PMOS source of the reference
branch overdrove the diode stack. The start-up node was then cleared by a separate device driven
from an "alive" flag (a 0.75 nA branch that goes high as soon as the PMOS mirror conducts), and
the kick device was made weaker (W/L 0.15/2). VREF then peaked at 0.623 V and the start-up
branch carries only leakage once the bias runs. That flag was later replaced by the bias-ok
flag described below, because it too held at any current.

## GOOD high during power-up
Between 0.5 V and 0.8 V of a 10 us ramp, GOOD followed the supply although VTAP was below VREF.
The second-stage output O2 started at 0 V and its PMOS pull-up needs about 0.35 V of gate drive,
so the output inverter saw a low input while the supply rose. A 13.5 fF cap_cmim from VDD to O2
now makes O2 follow the supply at power-up, so GOOD starts low.

## Schmitt crossbar current on the slow timer edge
With 2 um input devices the timer's Schmitt trigger drew 3.6 uA for a few microseconds while the
timing capacitor crossed mid-supply. The input stacks are now 5 um long and the feedback devices
2 um, which brought the peak to 1.4 uA; the quiescent current after release is unaffected.

## Mirror output current against drain voltage
A bias mirror unit (W/L 1/10) passes 8.9 nA at 0.15 V of drain voltage and 13.2 nA at 1.2 V, an
Early voltage of only about 1.7 V. Mirrors are therefore compared at matched drain voltages
when sizing, and bench probes of the bias hold their drain near 0.15 V.

## Reference spread over process exceeded the trim reach
The first reference was two stacked NMOS diodes (VREF 0.59 V) of W = 0.15 um devices, biased
near their zero-tc point. At a 0.95 V supply it gave 0.591 V at typ, 0.706 V at ss and 0.499 V
at ff (27 C): +19 % and −16 %, against a trim reach of ±12 %. Narrow devices move by about
±70 mV over process where W = 1 um devices move by ±36 mV, and reaching IF ≈ 3 at nanoamps
needs a small W/L. A PMOS diode in moderate inversion moves less relative to its drop, because
its larger overdrive is set by I/Kp, which the beta multiplier's rhigh corner keeps nearly
constant. The reference is now one PMOS diode (4 x W/L 1/10 in series, IF 4 at 15 nA) referred
to VDD: the comparator trips where VDD − VREF equals (1 − r) VDD. Its drop (before the sink cascode below) is 0.438 V at typ,
+6.3 % at ss and −4.4 % at ff (27 C), with a temperature drift of +0.1/+1.7 mV at 0/70 C.
The untrimmed falling trip at code 8 is now 0.948 V (typ), 1.013 V (ss, 27 C) and 0.903 V
(ff, 27 C), inside the trim reach.

## A VDD-referred reference reads "good" while the bias is dead
At ff, 70 C, GOOD was high from a 0.27 V supply on: with no bias current the PMOS diode pulls
VREF to within a few tens of mV of VDD, above VTAP. OK also rose early there (0.54 V). VREF is
now clamped to VSS by a short NMOS while OK is low, so a dead bias always reads as a bad supply.
Above the OK threshold (0.60 V typ, 0.69 V ss 0 C, 0.56 V ff 70 C) the bias carries enough
current that VDD − VREF exceeds (1 − r) VDD for every supply below the trip.

## Slow assert through the first-stage output swing
On a 0.1 V/us fall, GOOD fell 2 us after the comparator inputs crossed at typ: the first-stage
output O1 sat at VDD in the good state and had to slew 0.4 V through the gates of two
W/L 0.3/10 second-stage devices. The second stage is now one W/L 0.3/1 device; the input
crossing to GOOD is 0.8 us at typ, 0.8 us at ss 0 C and 0.5 us at ff 70 C.

## Timestep too small on NB
The release edge at ff, 70 C, and later the start-up kick at typ and ss, stopped transients
with "timestep too small" on NB, with reltol 1e-4 and gear. The default abstol (1 pA) is coarse
for branches of a few nA. Over 33 trim and mismatch runs, abstol 1e-14 with chgtol 1e-16 and
reltol 3e-5 stopped none, at about 1.4 times the run time; rshunt 1e13 (0.1 pA per volt at every
node) is kept as well. These are the `[spice]` options of every bench.

## GOOD before the bias on a 10 us ramp
On a 10 us ramp at typ, GOOD and OK were both high at 0.74–0.79 V, far below the rising trip:
the bias was still at a few percent of its regulated current, so the reference diode's drop was
small and VREF sat near VDD. OK did not see it, because its detector compares a PB mirror with
an NB mirror, a ratio that holds at any current, and PB runs ahead of NB while the NB gates
charge. The old start-up "alive" flag had the same flaw and cleared the kick at 5 % of the
current. Two changes fixed it. A bias-ok flag (BOK, a new port of iw_ibias into iw_vref)
compares one NB unit degenerated by 0.75 R of rhigh with 0.6 of an NB unit, both taken from NB:
it rises at about 55 % of the regulated current. OK is now the threshold detector and BOK,
and the start-up kick is held until BOK's detector node rises. An off NMOS leaker (W/L 1/1)
holds the flag low when no bias flows at all, since otherwise PMOS and NMOS leakage decided it.
With these, GOOD stays low on the 10 us ramp at typ, ss 0 C and ff 70 C until the supply is
above the rising trip.

## Start-up kick too weak at low supply, then overshoot
With the kick device as four W/L 0.15/10 units, its gate load halved the coupling from the
54 fF start-up cap and the bias started only at 0.86 V (ss, 0 C). The cap is now 150 fF. The
kick then overshoots to about 100 nA.

## Slow bias settling after start-up
On the 10 us ramp the bias took 15.2 us (typ), 14.1 us (slow) and 12.2 us (fast) after the
supply passed 0.9 V to come within 10 % (startup bench, commit 0c0a7b5), against 5 us. A 2 us,
20 nA pulse into NB at steady state showed why: the current recovered with a tail of about
4 us. The bias alone recovers in about 1 us; eight extra W/L 1/10 gates on each of NB and PB
made it as slow as in the whole circuit, with their drains tied to the rails too, so the cause
is gate capacitance on the loop's own nodes, not the loads' drains. Three changes, tried first
on development copies of the netlists at typ, ss 0 C and ff 70 C:
- the loads now hang on NB and PB behind one-unit buffer diodes outside the loop, and only the
  reference sink, which must match xm1, stays on the loop node (now NREF, a new port of
  iw_ibias and iw_vref);
- the unit current is 18 nA (3.55 Mohm), which doubles the loop's gm, and every load mirror
  was halved in width so that each block keeps its current;
- the bias-ok flag was rescaled with it (half a unit against 1.5 R, pull-up 0.3 of a unit).
  A first rescale that shortened its resistor to 0.75 R halved its degeneration, and at ss,
  1.08 V the flag then read "not ok" with the bias in regulation, which a DC sweep of BK
  against the supply at each corner showed; with 1.5 R the flag stays high down to 0.50 V at
  ss, 0 C and below 0.5 V at typ and ff, 70 C. No bench of the project runs that sweep yet.
On the development deck the bias then settles in 4.2 us (typ), 4.6 us (ss, 0 C) and 3.8 us
(ff, 70 C), at a cost of about 65 nA more supply current.

## A sag during the release delay let RST_N pulse high
At ff, 70 C, a fast dip during the release delay made RST_N go high for 250 ns: the Schmitt
trigger's threshold follows the supply down, so DONE fired at 0.94 V with the timing cap at
0.60 V, and GOOD fell only 0.3 us later. DONE now rises through one bias unit into 30 fF
(1 to 3 us over the corners), so GOOD falls first and the timer is discharged before DONE can
rise.

## Fits in solver noise (sizing tool)
With the default abstol (1 pA) the gm/ID peak of the n, L = 1 um device sat in solver noise at
−0.07 V and gave n = 1.205; abstol 1e-15 made the operating points fall back to gmin and source
stepping, and 1e-16 with gmin 1e-18 did not finish in 10 minutes. abstol 1e-14 converges
directly and gives n = 1.228.

## Gate leakage in the weak-inversion fit (sizing tool)
The source current goes negative at low VG (gate leakage) and the drain current has a
0.3–0.6 pA junction and GIDL floor, so n from the source current alone came out 0.04–0.25.
n now uses only the points where source and drain currents agree within 2 %.

## Supply sensitivity of the reference drop
The drop VDD − VREF rose 59 mV per volt of supply: the NMOS sink that sets its current has an
Early voltage of about 3 V at L = 10 um in weak inversion, and its drain is VREF itself. This
added 13 mV to the hysteresis and kept the drop from settling within 2 % on a 1 ms ramp. A
W/L 3/1 cascode in deep weak inversion, biased at about 0.25 V by half a unit into a
4 x 0.15/10 diode, brought it to 15 mV per volt at typ (18 mV at ff, 70 C). The sink now sits
at 0.13 V, so the drop fell from 0.438 V to 0.425 V and the divider was regenerated for it.

## Brownout and function at the slow corner needed a trimmed code
At ss, 0 C, code 8 gives a falling trip of 1.03 V and a rising trip near 1.10 V, above the
1.08 V supply, so the brownout bench's slow segment left the circuit in reset and its row could
not be measured. A product part is trimmed; both benches now pick their code as a production
test would, from a code-0 trip on a 5 mV/us fall and the 1.63 % step (codes 8, 4 and 11 at
typ, slow and fast). The pick is made at the run's temperature, not at 27 C.

## Release window off centre
With 0.54 pF the release after 1.15 V was 45.9 us at slow, against 50 us, and 11.5 us at fast.
The timer current is a PTAT bias unit over rhigh, 2.2 times larger at ff, 70 C than at typ, so
the delay spreads about 5:1. The cap is now 0.38 pF: 30.5–33.5 us at slow and 7.9–9.7 us at
fast (ramp bench, codes 0 and 15), about 1.5 times inside the window on both sides.

## Release window at fast after the 18 nA bias
With the bias unit at 18 nA and the timer cap still 0.38 pF, the release after 1.15 V was
5.81 us and 6.86 us at fast (codes 0 and 15), against 5 us (full signoff run before commit
0d8425a, schematic). The cap is now 0.52 pF, which gives 8.2–9.3 us at fast and 32.8–34.5 us
at slow in the run named in the README.

## A dip at the release edge read as a miss
At fast, the function bench's dip during the release delay started 5 us after the supply was
back, which at fast was after a legal release, so the restart could not be told from a normal
release. The dip now starts 2 us after the supply is back (3.3 us after it passes 1.15 V),
inside the shortest delay a passing part may have, and every corner shows the restart.

## Bias line sensitivity at ff, 70 C
On the 1 ms ramp at fast the start-up row read 65.1 us. The bias unit rose 6.3 % from 0.9 V
to 1.32 V (standalone ramp of iw_ibias at ff, 70 C), so at 1.0 V it sat 5 % below its settled
value, and the comparator's switching edge then kicked NB by 2.5 mV for about 0.5 us, which
took the mirrored current past the 10 % band. An ideal cascode on the PMOS mirror output
changed nothing, one on the ratio-8 side brought the rise to 0.5 %: the eight-unit side's drain
followed the supply. The ratio-8 side now has a W/L 4/1 cascode in deep weak inversion whose
gate is two 0.15/10 diodes fed by a quarter unit (0.23 V at ff, 70 C, 0.52 V at ss, 0 C), and
the unit holds within 0.7 % from 0.9 V to 1.3 V at ff, 70 C and ss, 0 C. Without the drain's
pull the unit fell 12 %, so the degeneration went from 12 to 11 rhigh segments (3.25 Mohm).
The bias-ok flag kept its 18 segments, now 1.64 R, and rises at about 50 % of the regulated
current. On a 400 us ramp of iw_ibias alone it reads ok from 0.50 V at ss, 0 C, from 0.45 V
at ss, 70 C, and at or below 0.40 V at tt 27 C and at ff, 0 C and 70 C.

## Tail of VREF after start-up
With the cascode the start-up row at slow read 5.02 us on the 10 us ramp: the bias was within
10 % 3.45 us after 0.9 V, and the drop reached its 2 % band 1.6 us later. The drop followed the
decaying bias current with a time constant of about 1.5 us, the transit time of the reference
diode's own 40 um channel, which goes with L squared at a fixed inversion factor. The diode is
now three W/L 1/10 units at one bias unit (the same IF, area 30 instead of 40 um²), and the
start-up row reads 3.61, 3.91 and 3.89 us at typ, slow and fast. Tried on development decks at
ss, 0 C and not kept: clearing the kick's gate with NREF instead of the bias-ok flag (the kick
never cleared and the bias ran to 197 nA), an eight-unit kick stack (started later, with the
same overshoot), the ratio-8 side as four 1/5 units (its lower threshold cut the unit by 26 %
at ss, 0 C), and a ratio of 4 with 7 segments (the tail was the diode's, not the bias's). A
diode of two 0.5/10 units settled as fast, at a quarter of the area.

## Untrimmed spread moves with the netlist's device order
The 30-sample untrimmed sigma read 12.1 mV before the reference diode changed and 14.3–14.7 mV
after, for three diode variants. By the kit's mismatch parameters the diode's threshold spread
is below 0.5 mV, about 1 mV of trip. An inert dummy PMOS added after the old diode, with every
terminal on VDD, moved the figure from 12.1 to 14.3 mV, so the change is a different draw of
the fixed-seed samples, and a 30-sample sigma carries about 13 % of sampling error. The row is
met at 14.3 mV against 15 mV, which leaves little margin; a longer mismatch run is not built
yet.
