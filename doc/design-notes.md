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

## Untrimmed spread led by the reference sink's mirror
The review's 200-sample untrimmed run (seed 7, schematic) gave σ = 12.9 mV against the row's 15 mV, so the margin was
thin. The share of each block was found by switching the kit's mismatch off (`mm_ok=0`) on
every device but those named, 48 samples each at typ, seed 7, on development copies of commit
3fc0f47's netlists:

| mismatch in | σ of the untrimmed trip |
|---|---|
| every device | 12.5 mV |
| iw_ibias alone | 8.8 mV |
| iw_vref alone | 3.9 mV |
| the loop diode xm1 (iw_ibias) and the reference sink xms1 (iw_vref) alone | 9.5 mV |
| iw_comparator alone | 6.0 mV |
| iw_divider alone | 1.1 mV |

The sink mirrored the loop's own diode, both W/L 1/10 near weak inversion (gm/ID 25). A
threshold offset between them moves the sink current by about 2.5 % per mV, and the reference
diode (gm/ID 13) turns that into about 4 mV of trip per mV. The diode's offset also moves the
loop current, which the mirror error adds to. Three attempts, on development copies
(schematic):
- xm1 and the sink each as two 2/10 units in series (four times the area, the same W/L):
  the start-up row at slow read 5.82 us against 5 us, because xm1 and the sink load the loop
  node NREF, whose gate area sets the loop's settling. Not kept.
- xm1 at twice and the sink at four times the area, with the comparator's pair and load at
  12 um² a side: σ 9.5 mV (48 samples), start-up at slow 4.62 us. Not kept.
- The sink mirrors the NB buffer diode instead, both as two 2/10 units in series (40 um²), so
  that neither sits on the loop node, and the comparator's pair and PMOS load are two series
  0.6/10 halves a side (12 um² each, pair IF 0.8): σ 7.8 mV (48 samples), start-up at slow
  4.43 us. Kept. The NREF port of iw_ibias and iw_vref went with it.
The 200-sample run of that design (seed 7, schematic, on a copy of the working tree before
commit) gave σ = 8.17 mV. Once the core was drawn, the brownout bench showed the price of the
larger load: 12 um² of load gates on D1 set a mirror pole of about 0.9 us, and the assert at typ
took 1.1 us (schematic) where it had taken 0.3 us, so the whole-circuit function bench missed its
"asserted before 0.8 V" event at typ and slow (signoff run with the core extracted). The load went back to 3 um² a side, as two parallel
0.15/10 halves for the common centroid; the pair keeps its 12 um². The assert at typ then read
0.33 us (schematic, with the divider compensation of the time). On the committed design
`make mismatch` (200 samples, seed 7, drawn core extracted; run named in the README) reads
σ = 8.93 mV against the aim of 11 mV.

## Slow supply ramps
The node's storage capacitor can take the supply up over 100 ms or more. In the review's own probe
deck on the first circuit (schematic), 100 ms and 1 s ramps of the whole circuit stopped with "timestep too small" at NREF when
the transient's maximum step was 50 us, at the start-up kick and at the OK edge; with 2 us
(100 ms) or 10 us (1 s) the same runs held reset and released. The slowramp bench therefore runs
its 100 ms ramp with a 2 us maximum step, and a run of that length ends a few ns short of its
stop time, which the bench allows for.
At 12 mV/ms the supply moves only 0.6 mV during the whole release delay, so the static rising
trip taken on a 0.25 mV/us ramp (as the ramp bench does) lies a fraction of a millivolt above the
point where GOOD rises on the slow ramp, tens of microseconds earlier. Timed from the static
trip, a correct release read −1.8 us at typ (`signoff sim` of the slowramp bench on the working
tree, schematic) and the hold window took in the release itself.
The bench now ends the hold window and starts the release delay where GOOD rises on the slow ramp,
and a row of its own holds that supply within 5 mV of the static rising trip, so a GOOD that
rose before the reference was valid still fails.

## Trim pick in every bench
The brownout and function benches picked their code from a code-0 trip at the run's temperature,
and the dips bench held code 8, whose trip at fast (888 mV) lay below the dips. A part is trimmed
once at 27 C, so every bench that needs a code now includes one fragment
(`benches/trim_pick.inc`, the trim pins and the control block that sets them): at 27 C for the run's process corner it measures code 8 on a 5 mV/us
fall, then the predicted code and its neighbour toward 0.95 V on 1 mV/us falls, and keeps the
nearer; the deck's own runs follow at the run's temperature. ngspice sets 27 C with
`option temp=27` after each `reset`, because a reset restores the deck's temperature. A measure
lives in its run's plot and is lost with `destroy all`, so the fragment carries each trip over in
a shell variable. The fragment finds codes 7, 3 and 12 at typ, slow and fast, as the trim bench does (signoff run
named in the README; there its trips on the 1 mV/us fall at 27 C are 942.9, 954.9 and
948.2 mV, drawn core extracted).

## GOOD early on the 10 us ramp at code 15
On the 10 us ramp at typ and code 15, GOOD rose at 1.134 V, 27 mV below the static rising trip
(1.161 V). Development copies of the netlists of the time were run through the ramp bench at
typ: with the bottom compensation cap sized for the string with the hysteresis segment in, GOOD
rose 15 mV early, and with no compensation caps at all, 16 mV early. The caps therefore caused
about 11 mV directly. With the supply held at 0.95 V for 20 us first and then raised at the same
0.132 V/us, GOOD rose late instead (1.252 V with the caps, 1.191 V without), so the rest needs the
bias still settling as well. The next entry found why the caps were wrong at all. With the
caps resized there, GOOD no longer rises early on that ramp: in the signoff run named in the
README it rises at 1.320 V at typ and code 15 (static rising trip 1.161 V) and at 1.164 V at code
0 (static 0.907 V), because the reference is valid only about 4 us after the supply passes
0.9 V; the release, timed from 1.15 V, stays inside its window.

## Divider compensation without rhigh's own capacitance
The crossings run (below) showed the tap ratio 8 % low at the end of a 10 us ramp and settling
for about 30 us, longer than with no compensation at all. An ac run of the kit's rhigh model gives
0.095 fF per um of a 0.5 um line to the substrate, 0.64 pF for the whole string, as large as the
compensation caps themselves (0.6 to 2.7 pF). To first order a line with capacitance Cg to the
substrate is its resistor with Cg/2 to ground at each end and −Cg/6 across it; with those terms the
caps' division at TAP0 came out 22 % below the resistive ratio, so every fast edge moved the tap
and the mismatched charge then settled through megohms. `ip/gen_divider.py` now sizes the caps
with the substrate terms taken in, and adds a cap across the hysteresis segment so that the
string is also compensated with GOOD low. On the divider alone at typ, code 8 (development deck),
the ratio at the end of a 10 us ramp is 1.4 % low with GOOD high and 2.9 % low with GOOD low
(12 % and 15 % before), and on a 0.1 V/us fall 1.6 % high (8.5 % before). The assert is no longer
helped by a tap that ran ahead of the supply: at typ it went from 0.33 to 0.82 us (schematic,
brownout bench). The caps grow from 2,700 to 4,500 um².

## First-stage wiring slowed the drawn comparator
On its own bench (`signoff/iw_comparator.toml`, input crossing at 45 mV/us to GOOD), the drawn
comparator was 0.23 us (typ) to 0.32 us (slow) slower than its schematic, 1.32 us at slow against
the row's 1.5 us. Deleting wiring capacitors one net at a time from the extracted netlist put
0.23 us of it on the 3.4 fF of O1, the first stage's output, which carries 13.5 nA and has almost
no device load, so each fF there costs about 0.07 us. The tracks were reordered so that O1 runs
short and away from D1 and EN, and the second-stage PMOS was placed beside the load array: O1's
wiring fell to 3.25 fF and the delay at slow to 1.28 us (extracted; schematic 0.96 us). With the
load later cut to two parallel 0.15/10 halves a side (see the untrimmed spread entry), the four
load gates were joined by one Metal1 strap across the row, so that no D1 gate wire runs beside
an O1 drain wire, and the channel tracks were reordered: O1 carries 2.52 fF and the delay reads
0.63, 0.79 and 0.47 us at typ, slow and fast (extracted; schematic 0.45, 0.55 and 0.34 us). The
kit's PMOS PCell draws a 0.15 um device with widened contact ends, 10.74 um long where 10.68 um
was expected, so the script reads the device's extent from the generated cell.

## Start-up slowed by the drawn reference
With both cells drawn, the start-up row read 6.38 us at typ (extracted) against 4.47 us on the
schematic. Extracting one cell at a time put it all on iw_vref, and adding the extracted wiring
capacitances to the schematic group by group showed which: those between the OK detector's slow
logic nets and the analog nets (BOK–OK 5.8 fF, VREF–OZB 3.6 fF, BOK–OZ 3.3 fF, NB–OZ 3.2 fF and
others) gave 5.73 us, those of the cascode bias VC only 4.57 us. OZ, OZB and OK move with nA
currents for several microseconds while NB, BOK and VREF are high-impedance nodes. The layout now
keeps the detector's logic at the east end of its rows, with its NMOS and PMOS stacked so that
its nets need only short tracks, and ends the analog tracks before the logic starts: every such
coupling is below 0.21 fF, and the row reads 3.80, 4.42 and 3.68 us at typ, slow and fast
(extracted; schematic 3.58, 4.11 and 3.48 us). A first redraw failed the kit's minimum metal
area rules (M1.d, M2.d) at single-via pads; pads and short tracks were grown.

## OK detector dragging NB at 1.32 V
The crossings run missed the start-up row at ss, 0 C, 1.32 V (5.41 us) and at ff with slow
passives, 70 C, 1.32 V (5.46 us), on the schematic. At 1.32 V the 10 us ramp still rises for
3.2 us after 0.9 V, and the OK detector's PMOS stack, whose gates hung on NB, crept for about
15 us as its pull-up entered triode, which pulled the bias about 3 % off its settled value. The
stack's gates now hang on NO, a copy of NB made by one PB unit into a diode like the NB buffer's
(one more bias unit, 18 nA). On the schematic the row then reads 4.75 and 4.17 us at those two
crossings, and 3.58, 4.11 and 3.48 us at typ, slow and fast (typ read 4.45 us before).

## Crossings of the ranges
The first crossings run (six corners: ss hot, ff cold, ff hot at 1.08 V, ss cold at 1.32 V, and
ss and ff with the opposite passives; schematic, netlists of the time) found the two faults
mended above, the OK detector dragging NB and the divider compensation, and two bench faults.
The ramp bench started its static search at 0.75 V, while code 0's rising trip at ff with slow
passives is 0.756 V: GOOD was already high at the window's start, which the deck read as "no trip
below 1.4 V" and reported a hold of 100 %. The search now starts at 0.70 V, and a GOOD already high
at its start leaves that code unmeasured, so the row fails instead of reading a wrong figure.
The trim pick approached its fine window at 20 mV/us, and at ff with slow passives the tap lag of
the time moved the trip 40 mV, more than the 30 mV window, so no code was found and the deck ran
on at the last candidate. The approach is now 5 mV/us with a 40 mV window, and a pick that finds
no trip leaves no code, after which the benches print no figure. The results of the crossings run
on the committed design, with the drawn core, are in the README; three cases still miss there
and stand in `signoff/pending`: the start-up at ss, 0 C, 1.32 V (5.09 us), and the trim's reach
with passives against transistors at both ends.

## Two layout builds at once
A crossings run that rebuilt the GDS while a cell's sign-off rebuilt it for its planted fault
failed in the kit's PCell library: the library writes each preprocessed PCell module to a fixed
name in the temp folder and deletes it after loading, so one KLayout run deleted the other's file.
Each KLayout run of the layout scripts now gets the script's own temp folder (TMPDIR); three builds
started together then wrote the same cells.

## Strobe oscillator (iw_osc): first cut
Runs: `signoff sim build/osc/osc.toml iw_osc --corner typ|slow|fast --schematic -j 1` (a private
copy of `signoff/por.toml` with iw_osc and its bench), schematic of iw_ibias and iw_osc.
- The first netlist stopped with "timestep too small" (reported at xbias.nref) at slow and fast, each
  time as a detector's boost stage regenerated. reltol=1e-4, trap, gmin=1e-15, a 10 pF supply decap
  and 2 fF wire loads on the detector nodes did not help (the loads moved the stop to a later trip);
  `.options trtol=1` in the deck did, at all three corners, at about 20 s a run.
- Idle current at typ was 153 pA: gate tunnelling of the twenty unit-sized PMOS (w=1 l=10) of the
  two charge stacks, about 2 pA a side each, from VDD into PB. Half-width units with a quarter of
  the gate area give 62 pA. Narrower units track the bias unit badly: over slow/fast a 0.15/10
  PMOS stack of four moved 7.3:1 and a 0.3/10 NMOS 6.7:1, against 2.9:1 for the unit and 3.2:1 for
  0.5/10 units, so the timing currents use 0.5/10 units.
- Idle current at fast (ff, 1.32 V, 70 C) was 4.9 nA: one off 0.15/0.13 device leaks about 0.3 nA
  (NMOS) or 0.4 nA (PMOS), and the latch's NAND had two off pull-ups in parallel. Longer channels
  leak more here (0.15/0.5 NMOS 3.3 nA, reverse short-channel effect), so every device that is off
  while idle is now a stack of two: 1.8 nA.
- The bench first printed no stop time: ngspice kept the two `when` measures of a sub-ns delay
  (CK falls 0.2-0.7 ns after RUN) equal to the printed digits, so their difference was 0. One
  trig/targ measure keeps it. Vectors of the first transient are not seen after the second
  `tran`; the deck carries them as `set` variables.

## Strobe logic (iw_strobe): first cut
Runs: `python3 benches/logic.py`; `sh flow/run.sh`; `signoff sim build/logic/logic.toml
logic|flow --corner typ` and a private deck `strobe` at typ and fast (a copy of `signoff/por.toml`
with iw_strobe, the kit's standard-cell SPICE and the two command benches).
- The stock flow's global route step redefines the clock from its period alone (write_ref_sdc.tcl),
  so the window's waveform was lost and the sample edge moved to half the period. The flow now
  sources the SDC again after global route (POST_GLOBAL_ROUTE_TCL); 6_final.sdc keeps the waveform.
- `make -j 2` on the stock Makefile stopped at once (no rule for 2_1_floorplan.sdc); the script runs
  make serially with NUM_CORES=2. A 26 um core stopped the stock grid (PDN-0185, TopMetal1 straps
  need about 40 um): the core is 86 um.
- Area synthesis still picked nand2_2, and2_2 and inv_2; with the drive-2 cells left out the logic
  leaks 45.5 nA instead of 58.0 nA in the strobed off phase at fast (ff, 1.32 V, 70 C), schematic.
- The behavioural comparator first drove an unknown GOOD into an unknown hysteresis edge in
  pass-through and stayed unknown between the trips; the model now resolves a settled comparator
  from "bad", as the string cut at its VSS end does, and holds its decision where the edge is unknown.
- In ngspice's control language `let x = (a < b)` reads `< b` as a file to redirect from: use `lt`/`gt`.

## The model against the transistors
The model (`model/`) writes the falling trip as (drop(T, V) − offset(T)) / (1 − r(code)) and the
rising trip with the ratio of the string with its hysteresis segment in and the comparator's rising
edge; V is the trip itself, so each trip is a fixed point. The bench `benches/model.py` fits it at
its corner from block runs (drop at 0, 27 and 70 C and at 0.90, 0.95 and 1.00 V; the 16 taps from
one operating point with HYS = 1 and 0; the comparator's edges on a 0.25 mV/us sweep), picks the
code at 27 C and compares its trip with the whole circuit's on a 0.25 mV/us segment, MODE = 0.
With `signoff sim` of that bench (private configuration, drawn core extracted) the model reads
943.8, 961.2 and 959.8 mV at typ, slow and fast (codes 7, 3 and 12) against 945.1, 962.1 and
961.1 mV from the transistors: −1.3, −1.0 and −1.4 mV.
- The comparator's edges first read +0.000 mV at all three temperatures: the falling edge's window
  started at time 0, and the supply's own rise from 0 V read as GOOD falling through half the
  supply. The window now starts where the input sweep starts.
- `.noise` stopped with "no AC value" until its input sources carried `ac 1`.
- The block part first ran as the model bench with an `--at` parameter; that left row
  model_trip unmeasured, so `signoff sim` ended with exit 1 on a good run. It is its own bench
  (`model_blocks`, `--blocks`) with no row.
- The noise is an estimate from `.noise` at the trip: reference and tap at the comparator's input,
  the comparator held at its falling edge (gain 73–90 at its first stage, 62–149 kHz), both
  integrated from 1 Hz to that bandwidth. The reference and tap give about 1 uV/√Hz flat to
  100 kHz and 260–390 uV rms, the comparator 125–155 uV rms; 1/f noise below 100 Hz adds under
  1 %. On the supply that is 0.6–1.0 mV rms.
- iw_vref is simulated extracted in every row of `signoff/por.toml`, so a slip in the sizes of
  `ip/iw_vref.sp` reaches no row there (only that cell's LVS). The model's planted fault is in
  the divider: a hysteresis-segment piece ending on SB halves the segment, and the trim bench's
  hysteresis at typ reads 41.6 mV against 77.1 mV (model: 39.3 against 75.1 mV; `signoff sim`
  of the trim and model_blocks benches on a patched copy, private configuration).

## Strobe oscillator: kicks on the bias rails
Same runs as above, and the six crossings of `benches/crossings.toml` through a private copy with
iw_osc added (`build/osc/cross.toml`); schematic.
- With a charge stack for each ramp, switched on and off, PB moved 2.3 mV at each phase change
  and NB 1-2 mV at each trip, at typ in the bench (iw_ibias alone on the rails): about 6 % of a
  PB or NB mirror's current for a few us. One stack now charges both ramps, steered between them,
  and never stops while RUN = 1; the period over the window is then the ramps' capacitance ratio
  plus one (13.4-13.7 over nine corners). PB still drops 8-15 mV when RUN rises, once a release.
- The detectors' starving and boost sinks collapse at each ramp reset; their channel charge kicked
  NB, and with the kicks some transients stopped with "timestep too small" in the bias loop even
  with trtol=1 (ff 0 C 1.32 V, ss 0 C 1.08 V fast passives; another option set failed at ss 0 C
  1.32 V). With NB copied by an ideal follower all nine corners ran. The sinks now hang on NB
  through 1.36 Mohm of rhigh: NB moves -1.5/+0.5 mV at typ, -2.6/+0.9 mV at fast, and all nine
  corners run with trtol=1. Without trtol=1, four of nine still stop: whole-circuit decks that
  include iw_osc need it too.
- Two repairs were tried and dropped: a keeper that carried one shared starving sink while both
  ramps were low took the sink's kick away, but the boost sinks kicked NB by 2.3 mV and the current
  rose 0.4 nA; regeneration from the latch's own outputs instead of a boost stage removed the boost
  sinks, but the detector's slow edge then crossed the latch NAND and the current rose to 8.8 nA at
  typ.

## The strobed mode on the whole circuit
Runs: `signoff sim` of the strobe bench (`benches/strobe.sp`) at typ, slow and fast through a
private copy of `signoff/por.toml` with the bench added, `--schematic`; plain ngspice runs of its
generated deck for the waveforms; `signoff sim signoff/iw_comparator.toml comparator --corner fast`
(extracted) for the comparator's off delay.
- The comparator's EN first only opened its tail and second-stage sink, so with EN low its
  second stage floated and GOOD drifted with leakage, into the logic's input. A pull-up on O2 now
  holds GOOD at 0 while EN is low. It is a 0.15/10 PMOS on purpose: GOOD falls 19 ns after EN
  at fast on the schematic (25 ns extracted), while iw_strobe samples GOOD on the very edge that
  drops EN. The row off_delay (at least 15 ns) guards it, and the flow's SDC carries 15 ns as
  GOOD's minimum input delay.
- Every run stopped with "timestep too small" at the bias loop (NREF) as the first window
  opened: EN pulls the string's VSS end down and the compensation caps (2.5 pF at the bottom)
  recharge from the supply within ns, through the bench's 10 Ω with nothing behind it. A slower
  EN edge only moved the stop to the window's end; the bench's supply now has 100 pF of
  decoupling, as the node's supply has. The oscillator's kicks needed `trtol=1` as well (its own
  notes above).
- The second transient stopped early: a `stop when` of the first was still set. `delete all`
  follows each run that sets one.
- Measures with `from=$&tb0` failed ("cannot evaluate vexprint"): tb0 to tb3 are the trim
  pick's nodes, which shadow control vectors of the same name. The bench's times are named u...
- The first schedule placed each supply step from the first off phase alone, but the period
  follows the supply (827 us at 1.00 V, 982 us at 1.2 V, typ), so at typ and fast a window fell
  on a step. A window over a step is harmless (every supply there lies above the falling trip);
  the bench now requires a window to end (the sample) inside each segment at 1.00 V and two
  windows at the corner's supply, or prints no figure.
- Two figures first read wrong: the lowest RST_N after release read 50 % (the window started at
  the release's own crossing) and the parked supply's highest RST_N read 101 % (the window
  started at 0.80 V, before the strobed latency had passed). They start 10 us after the release
  and 1 us after RST_N falls.

## Strobe oscillator: its sinks off NB
Runs: `make datasheet` on a clean clone of 61c586b (the sign-off part), then `signoff sim
signoff/por.toml startup --corner slow --at tramp=10u` on copies of the tree with one change each;
schematic of iw_ibias and iw_osc.
- With iw_osc in the top, the start-up row missed at slow: 5.03 us against 5 us (4.42 us before).
  The bias current's tail after the kick (about 1.25 us) sets the figure, and the sinks' gates
  and rhigh behind NB's 1.36 Mohm added their whole capacitance to that slow tail; the isolation
  only hid the fast kicks. With the oscillator's NB port tied to a fixed source the row read
  4.43 us; with its PB port tied off instead it still read 5.01 us.
- The sinks now take their bias from a diode of their own geometry, fed from PB by a four-high
  0.15/10 stack (0.04 of a unit) that RUN switches on, so NB carries no device of iw_osc. The
  start-up at slow reads 4.44 us; iw_osc's period, window and ratio moved by under 2 % (typ
  995.6 us, 73.3 us, 13.6), its current rose to 3.77 nA at typ for the diode branch, and idle
  stays at 58 pA at typ.

## Timestep on the release edge with the logic in the top
Run: `.ci/run` on a clean clone of ce0864f. The trim bench stopped at slow in its 0 C run (code 3)
with "timestep too small" at the bias loop (NREF), 213 us into the run, where RST_N rises and its
edge now also reaches iw_strobe's latch and gate. The same deck ran through with trtol = 1
(plain ngspice on the run's own deck, 43 s), as iw_osc's and the strobe bench's decks already
did. trtol = 1 is now in the project's `[spice]` options for every run of `signoff/por.toml` and of
the crossings; a trim run at slow took 32 s with it against 22 s without.

## The datasheet generator against a real run
Run: `make datasheet` on a clean clone of d2a23a5. The sign-off and the model ran; the generator
stopped on its first input, because the logic and flow rows carry the netlist label
"configured" in values.csv, which it did not know, and it looked for 'at' points' run folders
under names such as "typ temp=0" where the sign-off writes "typ_temp_0". Both are mended, the
labels now also tell the whole-circuit rows (core extracted) from block-only ones, and the
datasheet names the commit of the runs it reads (`--commit`).

## The trim's reach over process: the drop, its bias and the comparator's common mode
Worked out before the reference was redrawn, from the review's table of untrimmed trips (trim
bench at 27 C, core extracted, commit 21baace) and a DC run of a 1u/30u sg13_lv_pmos diode at a
fixed current (27 C, kit models at tt, ss and ff).

The falling trip is D / (1 − r(code)), D = VDD − VREF. The 16 codes are geometric, 1.63 % a step,
so the trim reaches 1.281:1. For every process combination to pick a code from 2 to 13, which
keeps two codes (3.3 %) at each end for the mismatch's 3σ, the nine combinations of MOS corner
and passives at 27 C must lie within 1.0163^12 = 1.21:1 of each other. Two things broke that:
- The bias current came from n UT ln 8 across 3.25 MΩ of rhigh, so the drop followed rhigh's
  corner, about ±4.5 % of trip. A bias whose current is a constant inversion coefficient of a
  MOS (a loop with no resistor) takes rhigh out of the trip altogether; only the divider's
  ratio, which no sheet value moves, is left of the passives.
- At a fixed current the diode's drop moves by +50 / −53 mV from tt to ss / ff at every current
  from 5 to 200 nA (0.436 / 0.487 / 0.383 V at 20 nA, 0.705 / 0.757 / 0.649 V at 200 nA): a
  threshold shift, which no choice of current cancels. Only a larger drop shrinks its share:
  the ratio (D + 52 mV) / (D − 52 mV) is 1.28 at 0.425 V, 1.21 at 0.55 V, 1.19 at 0.60 V and
  1.17 at 0.66 V. A constant inversion coefficient also removes the mobility's share, which at
  a fixed current adds a few mV at ss.

Temperature. At a constant inversion coefficient the drop is VT(T) + n UT g(IF), so its slope is
dVT/dT + (n k/q) g(IF): the threshold's negative slope is cancelled by the PTAT part at a high
IF, which puts the zero-TC drop near the threshold extrapolated to 0 K, about 0.6 to 0.66 V for
this PMOS (the same diode at a fixed 200 nA, IF about 20, has +0.09 mV/K at 0.705 V and −0.12 mV/K
at 0.594 V). The aim is therefore a drop of about 0.62 to 0.66 V at an IF of 10 to 30, the trip
drift staying within the stretch row's ±15 mV, which a drop slope of ±0.1 mV/K over 27 K keeps
to about ±4 mV of trip.

Headroom at 1.08 V and 0 C (slow). The drop is about 0.71 V at ss, 0 C, and the sink, a
weak-inversion NMOS mirror of NB, keeps most of its current down to about 0.1 V. The reference is
therefore valid from a supply of about 0.81 V, below every falling trip after trim (≥ 0.92 V);
at 1.08 V VREF sits at 0.37 V.

The comparator's input common mode at the trip is 0.95 V − D: about 0.29 V at tt, 0.24 V at ss
and 0 C, about 0.35 V at ff. The NMOS pair of the time (two 0.6/10 halves a side, source at VSS
through its tail) needs 0.275 V of gate drive at ss and 0 C before its tail has any headroom, so
it cannot decide there. The comparator takes a PMOS pair instead: at ss and 0 C its sources sit
about 0.5 V above 0.24 V, so the tail keeps about 0.2 V of a 0.95 V supply, and the inputs may go
down to VSS.

The OK threshold. Below the reference's own headroom (about 0.8 V) VREF sits near VSS, since the
drop exceeds the supply, while the tap sits at r VDD, at least 0.15 V above it from 0.6 V on: the
PMOS pair reads "bad" there as long as its tail conducts. So OK keeps its threshold near 0.6 V
(0.69 V at ss and 0 C), and the start-up bench's low-supply sweep (VTAP below VREF while OK is
high) guards the whole range.

## The reference's corner spread: three loops that failed, and a sink that cancels it
Probes on the schematic (DC operating points with the kit's corner libraries, 27 C unless
stated; 40 mismatch samples at seeds 1 to 40), outside the project's benches.

Resistor-free bias loops were tried first, each with NB and PB inside the loop so that the block
stays near 40 nA:
- A beta multiplier degenerated by a PMOS in triode, its gate on a diode fed from NB, is too
  weakly defined at these currents: the gate diode is barely in strong inversion, so the triode
  device sits near saturation. Widening it by 10 % moved the current from 18.5 to 28.6 nA, and
  the gate node (100 to 300 fF at 2 to 4 nA) settles in several us. Not kept.
- With the triode device gated by two stacked diodes the current held over process (15.6, 15.6,
  15.3 nA at tt, ss, ff) but fell from 18.6 to 10.7 nA from 0 to 70 C, because the gate drive
  keeps a threshold. Not kept.
- An NMOS-degenerated loop whose gate drive is a PMOS-minus-NMOS threshold difference held over
  process and temperature but matched poorly: σ of the unit current 6.4 %, σ of the drop 9.9 mV,
  because NB and PB become the loop's own pair and mirror at fixed small areas. Not kept.

A drop with a PTAT part from two weak-inversion PMOS ΔVGS cells (a wide source follower and a
narrow diode in their own wells) reached a zero temperature coefficient only near 0.46 V, since
the beta multiplier's current rises with temperature and leaves the diode's own slope small.
Those probes showed where the corner spread can go: the cells' narrow NMOS sinks drew less at ss
and more at ff than the 2 um NB diode they copy, and so took the threshold shift out. Applied to
the reference's own sink, this needs no new branch. Six stacks of two 0.3/9 NMOS (32 um²) in
place of the two 2/10 units, with the diode as two 0.7/10 units:

| | 2/10 sink, 1/30 diode (21baace) | 0.3/9 sink, 0.7/20 diode |
|---|---|---|
| drop at tt, 27 C | 425.8 mV | 428.2 mV |
| ss over ff, typical passives | 1.267 | 1.089 |
| largest over smallest of the nine combinations | 1.375 | 1.182 |
| drop at 70 C minus 0 C, tt / ss / ff | −2.0 / +1.1 / −1.2 mV | +2.0 / +1.7 / +3.8 mV |
| σ of the drop, 40 samples | 2.80 mV | 2.96 mV |
| drop settled to 2 % after 0.9 V, ss 1.32 V 0 C, block alone | 4.30 us | 3.82 us |

The 0.3/9 stacks are narrow on purpose: the compensation comes from the narrow channel's
threshold, which the kit's corners move about 13 mV further than a wide one's. It is a property
of the kit's corner models that silicon has to confirm; the mismatch models cover the local part
only. rhigh's corner is left in the drop through the diode's current (±18 mV), and is now the
larger share of the nine combinations' spread.

## GOOD lingering at mid-supply, and a PMOS pair that was not kept
On a 1 s ramp GOOD rose to 0.51 V, 25.6 us before its real rise, and fell back (review W3): the
two-stage comparator had no positive feedback, so near the trip O2 crossed mid-supply as slowly
as the input did, the gates reading GOOD drew crossbar current, and the supply's sag through the
bench's 10 Ω pulled the input back under the trip. The fix is a 0.5 nA feed from PB into O1 (a
0.15/50 stack) through a PMOS switch that O2 turns on as it falls. The feed raises O1, which
lowers O2 further, so the output snaps once the loop gain passes one, and it adds 2.1, 1.3 and
2.6 mV of hysteresis at the input (tt 27 C, ss 0 C, ff 70 C, schematic, input swept at
0.02 mV/us), against 0.1 to 0.25 mV before. On the schematic the crossing delay rose from 0.45,
0.55 and 0.34 us to 0.59, 0.67 and 0.52 us (typ, slow, fast), because O1 now carries the feed.

A comparator with a PMOS pair (INM on the mirror's diode side, narrow NMOS loads, a tail and a
hysteresis stack from the same narrow PB cells, a latching second stage) was built first for a
drop of 0.62 V, where the input common mode at the trip is 0.24 to 0.35 V. It passed its own
sign-off (crossing delay 0.91, 1.42, 0.60 us drawn; hysteresis about 2 mV), but GOOD bounced
once on a slow falling ramp at fast, and at 0.6 V and fast it read bad with INP 5 mV above INM.
It was not kept: the reference kept its 0.43 V drop (previous note), so the common mode at the
trip stays near 0.52 V, where a PMOS pair at a 0.95 V supply has no headroom for its tail.
Two of its findings hold for any comparator here: a narrow stack mirrored from a wide diode
changes its share of the current about threefold from ss to ff, and a hysteresis read on a
0.1 mV/us sweep is two to three times its static value.

## The OK detector held low at ff by its narrow pull-down
With the new sink in place, 6 of 100 mismatch samples at ff, 27 C (model_mismatch bench, seed 7,
schematic) never raised OK at 0.95 V: OZ stopped at 0.31 V, so the clamp held VREF at VSS. The
detector's pull-down was a single 0.25/10 NMOS from NB, a quarter unit; at ff its narrow
channel's threshold falls further than the NB diode's, and with mismatch it drew more than the
half-unit pull-up. The same fault was seen before the redesign (3 of 100 samples at ff, with
the 2 um sink). The pull-down is now four 1/10 units in series, the same quarter unit from a
wide channel, and the four failing samples rerun with it raise OK (drop 0.40 to 0.41 V).

## Drawing the new reference and the comparator's feed
- The sink's inner stack nodes (S1 to S6, between two 0.3 um devices) had only 0.048 um² of
  metal1 against the kit's 0.09 um² minimum area (M1.d, six hits). A diffusion column with no
  wire and no neighbour on its net now gets its metal1 grown toward the channel to 0.1 um².
- The comparator's first placement of the feed passed DRC and LVS but crossed in 0.86, 1.06 and
  0.70 us (typ, slow, fast): an O2 gate wire ran beside xm5's O1 wire (0.70 fF between them)
  and H5 took a 21 um route (2.1 fF on O1 whenever the switch is on). The switch's gate now
  reaches O2 at xm5's drain from the east, and the stack sits under the channel: 0.81, 0.99 and
  0.67 us, with O1 at 2.73 fF of wiring and 0.31 fF to O2.

## Drawing the slew feed and the VDD-end switches
- With the switches moved to the VDD end, the stack's last drain is O1. Left under the channel,
  it would have brought O1 9 um across the channel beside O2's track (about 1 fF more). The
  stack now stands over xm5, with leg e on xm5's gate line where the old switch's drain was. The
  PMOS row grew by 1.91 um (915 to 964 um²). O1 has 2.71 fF of wiring, 0.20 fF of it to O2
  (before: 2.73 and 0.31). The extracted crossing is 0.71, 0.86 and 0.60 us (typ, slow, fast),
  against 0.53, 0.60 and 0.48 us for the schematic.
- The reference's cap and RX clamp stand on the sink's east RX column, the cap over the OK
  pull-down. RX has 11.1 fF of wiring (was 8.6). Most of the rise is the cap's bottom plate:
  1.3 fF to VSS, 0.3 fF to NB through the pull-down's gates under it, and 0.3 fF to OZB. The
  drop is 412.4, 436.1 and 404.7 mV, the schematic's figures to 0.01 mV. The fast corner's 4 mV
  rise from 400.4 mV therefore comes with the new devices, not with their drawing.
- The RX clamp is now 0.3/0.13, as VREF's is: at ff 70 C the 1 um channel's low threshold
  leaked 4.3 mV of drop (schematic at fast: 404.7 mV, 400.4 without it, 400.7 with the short one).
- Four first-build DRC hits, fixed by larger pads: metal1 area (M1.d) at the switches' shared
  drain and at HB's gate contact, via1 endcaps (V1.c1) at the O2 and HB gate vias, and metal2
  area (M2.d) at the vref clamp's gate via.

## Start-up at ss, 1.32 V, 0 C: the bias overshoots
The crossing ss_cold_high (ss, 1.32 V, 0 C, wcs passives) reads a start-up settle of 5.12 us
against 5 us (core extracted, `.ci/run` on a clean clone of 879ac90). The drop is now inside its
2 % band at 11.80 us, 4.98 us after the supply passed 0.9 V, so the reference's shorter diode
did its part; the bias is last, within 10 % of its settled current only at 11.93 us. A probe of
the same deck shows why: after the kick the loop runs up to about ten times its current (99 nA
against 9.6 nA at 7 us) and relaxes with a time constant near 1 us (50, 23, 15, 12 and 10.5 nA
at 8 to 12 us). A weaker kick does not help: with the coupling cap at 73 fF in place of 150 fF
the loop starts later and still peaks at 71 nA (within 10 % at about 12.5 us), and with an
8-unit kick stack it starts at 8 us and peaks at 72 nA at 9 us. Three attempts are on record
for this row (the OK detector's own NB copy, the shorter reference diode, the weaker kick); it
stays in `signoff/pending`. The fix belongs to iw_ibias's start-up (a kick whose current is
clamped near the regulated one, or one ended before BK), to be done with W5.

## The fast corner's trip drift with the 0.7 um diode
`.ci/run` on a clean clone of 3db328e read the trip at fast (ff, 70 C, bcs passives) 17.4 mV
above its value at 27 C, against the ±15 mV of the drift row (it was 12.1 mV before the
redesign); slow read −5.4 mV at 70 C. The drop's slope follows rhigh's corner: with fast passives
the bias current is larger, the diode sits at a higher inversion coefficient and its slope is
more positive, and with slow passives the reverse. A probe of the reference alone (DC, 1.2 V)
gave the drop at 70 C minus 27 C as +7.0, +1.2 and −2.6 mV (ff bcs, tt, ss wcs) with the diode
at 0.7/20, and +4.9, −0.6 and −4.1 mV at 0.8/20, which moves every corner's trip drift by about
−4 mV at 70 C and leaves both ends inside the row. The diode is now 0.8/20 (IF 3.0): the drop
at tt is 420.6 mV, the nine combinations span 1.185:1 and σ of the drop is 2.83 mV (40 samples).

## The model's noise run at a fold of the comparator's curve
The model bench holds a second comparator at its falling edge for `.noise`. With the new
hysteresis that edge is a fold of the comparator's DC curve, where the operating point is
singular: at tt with fast cap_cmim alone ngspice stopped on "singular matrix" in the bias and
`make model` failed. The noise run now sits half a mV inside the high state (EDGE_BACKOFF), with a
nodeset on that branch; the comparator's noise at tt reads 681 uV against 822 uV at the fold,
since the gain there is finite.

## The regenerative comparator and the assert at slow
`.ci/run` on a clean clone of c3e7fbc met 37 of por's 38 rows; the function row missed 2 of its
6 checks at slow. Both brown-outs of that bench fall at 0.1 V/us and require RST_N low before the
supply reaches 0.8 V; RST_N fell at 0.7986 V, 1.51 us after the supply passed 0.95 V (the assert
row, with its own 3 us limit, read 1.68 us at slow against 1.19 us before). The likely cause is
the hysteresis feed: the drawn comparator's crossing delay at slow rose from 0.79 to 0.99 us with
it, and while GOOD is high it holds O1 higher, so O1 has further to fall when the input crosses.
No run isolated it (the function bench was not run with the feed removed). Not yet
mended; the row is in `signoff/pending`. The candidates are a smaller feed (the hysteresis has
room down to about 1 mV) or a feed cut as soon as O1 starts to fall.

## Whole die from the process statistics (`make statistics`)
The corners move the kit's MOS terms together, and the narrow sink leans on that (review X1), so
the trim is now also judged on whole die: `benches/die.py` writes the kit's mos_tt_stat,
res_typ_stat and cap_typ_stat sections with their mismatch models, one `.option seed` a die, and
`benches/statistical.py` trims each die at 27 C with the trim bench's own search, then keeps the
code at 0 and 70 C. Every run saves OK: a die whose OK is low at the ramp's top, or whose GOOD
never gives a falling trip, ends as a recorded failure with its cause, where the trim bench
alone would stop on "good already past its fall" and print nothing. A probe deck showed that one
seed gives the same die in every run of its search (the drawn terms equal at 27 and 70 C, an
instance's current equal in two runs at 27 C) and another seed another die. The summary fails on a die with no result.

First run, 3 die only (`make statistics DIE=3 JOBS=2`, seeds 10001–10003, drawn core extracted,
on the circuit of commit 67c3429): untrimmed trips at code 8, 27 C, of 927.4, 877.8 and 891.6 mV
(σ 25.6 mV), drops where GOOD falls of 414.3, 389.8 and 402.8 mV, codes 9, 13 and 12, trimmed
trips 942.8, 953.1 and 952.3 mV, at 0 C 941.6, 955.9 and 954.7 mV and at 70 C 944.8, 951.6 and
947.9 mV; OK high at every run, no die failed. Five ngspice runs a die, 149–159 s a die, two
die at a time; 368 s of wall time with `make layout`. All three drops lie below tt's 420.6 mV
(the reference alone, DC) and all three untrimmed trips below tt's (`make process` read 825.0 mV
at code 0, about 936 mV at code 8 by the nominal 1.63 % a code): three die are no evidence of a
shift; 100 will say.

The 100-die run on the chosen design (`make statistics`, seeds 10001 to 10100, commit f814d72,
drawn core extracted, 72 min on 8 shared cores) found none out of reach, none with OK low and none
outside 920–980 mV at 0 or 70 C (the farthest 973.3 mV, seed 10100 at 70 C, code 3). The
untrimmed trip at code 8 had a mean of 963.1 mV and a sigma of 35.4 mV; tt with typical passives
reads 963 mV at code 8 in `make process`, so the first three die's low mean was chance. Seed 10100
is one of the two die that the old bias-ok flag held dead in the reference-only runs.

Two things in the kit's `sg13g2_moslv_stat.lib` that bear on reading these die: the PMOS `muew`
line lacks the comma before `num_sigmas`, and ngspice draws nothing for it (1.052 on six seeds,
with no warning); the PMOS `dphibw` is drawn with a relative sigma of 1.4858 about −1.58 (−2.98
to +4.77 on the same six seeds), far wider than any NMOS term.

## The bias-ok flag on one channel width
Review X2 found a die that the flag held in reset for ever: ff, 1.32 V, 70 C, typical passives,
with the NMOS narrow-width threshold term (`sg13g2_lv_nmos_dphibw`) at its mos_ss value. BK sat at
0.352 V and BOK at 15 uV, so OK never rose and VREF stayed clamped. The flag compared a 0.3/10
NMOS (into the PMOS mirror) with a 0.5/10 one degenerated by 18 segments, and held BK low with
an off 1/1 NMOS. The narrow-width term moves a 0.3 um channel's threshold further than a 0.5 um
one's, so the two sides' ratio, which sets the trip, followed that term; the off leaker's current
changes by orders over the corners. A forced-current sweep of iw_ibias alone (the loop opened at
xm4's drain, a current forced into the xm1 diode, the regulated current from the same instance;
schematic, a scratch deck outside the repository) put BOK's rise at 0.19 of the regulated current
at typ, 0.51 at slow, 0.46 at fast, 0.46 at ss_cold_high, 0.05 at ff 1.32 V 0 C, 0.007 at ss with
ff's narrow term, and at 1.13 on the X2 die, which is above the regulated current. Over 20 mismatch
samples at typ it ran from 0.11 to 0.33.

Every NMOS of the flag is now a 1/10 unit from NREF, the unit's own width: half a unit (two in
series) into a 1/10 PMOS mirror pulls BK up against one unit degenerated by 13 segments (1.18 R).
There is no separate leaker. At any current too small to drop UT across its resistor, the
degenerated unit pulls twice what the pull-up gives, so a loop on leakage alone reads not ok by
ratio. The same sweep gives 0.50 (typ), 0.55 (slow), 0.44 (fast), 0.44 (X2 die) and 0.53
(ss_cold_high), and 0.44 to 0.55 over eleven combinations of MOS corner (sf and fs included),
supply and temperature. Over 20 mismatch samples at typ it runs from 0.38 to 0.71 (mean 0.50,
sigma 0.08). With the forced current at zero, BK stays at or below 0.21 V and BOK at 0 V in all
eleven. With the start-up cap removed, the loop ran on leakage for 0.3 ms at ss, 0 C (3 pA)
before it started on its own, and BOK stayed at 0 throughout (BK at most 0.46 V at 1.32 V). The
flag draws 18 nA at typ against 14 nA before, and iw_ibias alone 98.9 nA against 94.4 nA.

A first cut, a quarter unit (four in series) against half a unit over 29 segments, centred the
trip best (0.42 to 0.51, sigma 0.06). Its mirror diode slewed 20 um² of PMOS gate on a quarter
unit, though, and the kick ends only when BK rises, so the bias overshot further: start-up read
5.71 us at slow and 5.99 us at ss_cold_high. A 0.5/5 mirror made it faster (4.39 and 4.95 us at
half a unit) but widened the trip's sigma to 0.11, so it was not kept.

The start-up bench now prints settle_us only when OK is high over the last 50 us and the drop
lies within 0.30 to 0.55 V; otherwise it prints 1000 us with an echo giving the reason. It prints
lowsupply_violations only when OK rose in the slow 0.4 to 1.0 V part, otherwise 620 us (review X4).
On the X2 die the old bench printed 6.33 us for a reference clamped at 3.8 mV; the new bench
prints the miss there. The die is the corner x2_narrow of `signoff/crossings.toml`, with the
row startup_x2_narrow. signoff writes a corner's params after the kit's `.lib` lines, and ngspice
takes the last definition. A 0.3/10 NMOS at ff, 70 C drew 107 nA with the param after the
`.lib`, 163 nA without it and 163 nA with it before (50 nA at mos_ss).

Start-up settle on the 10 us ramp, before and after, with the drawn core extracted (`signoff sim
signoff/por.toml startup --corner C`, and `signoff/crossings.toml` for the crossings): typ 3.62
and 3.73 us, slow 4.74 and 4.73 us, fast 3.33 and 3.39 us, ss_cold_high 5.06 (CI) and 5.07 us
(still pending), x2_narrow a miss and 4.16 us. On the 1 ms ramp every corner reads 0 us, before
and after. The ramp bench at slow gives the same figures before and after: reset hold 7.29 %
(10 us ramp) and 0.00094 / 0.00097 % (1 ms), release 34.0 and 36.7 us (codes 0 and 15). The
function bench at typ misses nothing. The whole circuit's current at 1.2 V (iq bench) reads
240.3 and 244.8 nA at typ, and 499.5 and 496.2 nA at fast: at ff, 70 C, 1.2 V the old flag's two
branches drew 19.4 and 17.0 nA against 17.9 and 15.2 nA now (iw_ibias alone). Over 20
mismatch samples of the startup bench at typ (a scratch copy of its row with samples = 20), BOK
and OK were high at the end of every sample, and the settle time ran from 3.66 to 3.93 us. With
the planted fault `bias_flag_held_low.patch` (BOK tied low), the startup row reads 1000 us at
typ, slow and fast on both ramps (`signoff sim` on a patched copy).

## The reference sink over the kit's statistics
Review X1: the six 0.3/18 stacks cancelled the diode's shift between the kit's mos_ss and mos_ff
corners, which move the NMOS narrow-width threshold term (dphibw) with the wide one (dphibo) and
NMOS with PMOS; the statistical section (mos_tt_stat) draws every term as its own gaussian. Four
sinks were compared, each one NB unit (the W/L of the NB diode, two 2/10 in series) at about the
same gate area, with dummies of the sink's width at the row's ends: six stacks of 0.3/9 + 0.3/9
(32.4 um², the sink of 79861b5 to 67c3429), four of 0.5/10 + 0.5/10 (40 um²), two of 1/10 + 1/10
(40 um²) and one of 2/10 + 2/10 (40 um², the sink of 21baace). Every figure in the table is from
the schematic, with the rest of the circuit as at 67c3429 (the divider still centred for 0.425 V),
each width from its own copy of the tree.

| sink | 0.3 um, 6 x (0.3/9 + 0.3/9) | 0.5 um, 4 x (0.5/10 + 0.5/10) | 1 um, 2 x (1/10 + 1/10) | 2 um, 2/10 + 2/10 |
|---|---|---|---|---|
| code 0 trip, nine combinations, 27 C: lowest to highest (ratio) | 749.0–906.3 mV (1.210) | 702.4–918.6 mV (1.308) | 672.2–930.9 mV (1.385) | 671.1–954.4 mV (1.422) |
| codes picked; trip after trim | 3 to 14; all nine in 920–980 mV | 2 to 15; **ff wcs 900.2 mV** at code 15 | 1 to 15; **ff typ 897.5, ff wcs 861.3 mV** | 0 to 15; **ff typ 896.0, ff wcs 859.9 mV** |
| drop over 60 die: mean, sigma, min to max | 418.1, 16.53, 385.0–449.1 mV | 410.2, 14.60, 377.3–437.2 mV | 406.1, 13.96, 373.5–430.9 mV | 411.8, 13.97, 377.5–436.3 mV |
| drop over 300 die: mean, sigma | 422.1, 16.82 mV | 413.2, 14.70 mV | 408.2, 13.88 mV | 413.4, 13.85 mV |
| sink over the NB diode's current, 60 die | 0.74–1.69 | 0.78–1.19 | 0.82–1.02 | 0.88–1.06 |
| dead die (OK low), of 300 | 10100, 10228 | 10100, 10228 | 10100, 10228 | 10100, 10228 |
| sink current, tt 1.2 V 27 C (share of the NB diode's) | 19.84 nA (1.125) | 17.29 nA (0.981) | 15.98 nA (0.907) | 17.45 nA (0.990) |
| sink current, ss 1.08 V 0 C wcs | 7.13 nA (0.599) | 8.17 nA (0.687) | 9.30 nA (0.781) | 11.53 nA (0.969) |
| sink current, ff 1.32 V 70 C bcs | 54.38 nA (1.737) | 40.33 nA (1.288) | 32.47 nA (1.037) | 32.04 nA (1.023) |
| drop at typ / slow / fast | 420.8 / 430.0 / 428.8 mV | 412.2 / 436.1 / 400.4 mV | 407.5 / 442.2 / 381.8 mV | 412.8 / 452.7 / 380.7 mV |
| assert at slow, 0.1 V/us (code; supply at RST_N low) | 1.125 us (7; 0.839 V) | 1.082 us (7; 0.857 V) | 1.039 us (6; 0.859 V) | 0.976 us (4; 0.856 V) |

Commands, from each copy's root: `signoff sim benches/process.toml trim --corner NAME -j 1
--schematic` for the nine combinations (2 to 4 min each); `signoff sim benches/vref_die.toml
reference --samples 60 --seed 1 --schematic` (die seeds 10001 to 10060, with the typ, slow and
fast corners; the 300-die rows with `--samples 300 --corner typ`) and `python3 benches/vref_die.py
--summary DIR/spec`, which is `make reference-statistics`; `signoff sim signoff/por.toml brownout
--corner slow --schematic`. The bench ramps iw_ibias and iw_vref, loaded by a comparator input,
from 0 to 1.2 V in 10 us and averages the drop over 60–100 us with OK high throughout.

What the die show. The narrow sink adds spread of its own: over the same 60 die the 0.3 um drop
minus the 2 um drop has a sigma of 9.0 mV, the 1 um minus the 2 um 1.75 mV. With the NMOS dphibw
held at its mean (a scratch probe; each hold shifts the random stream, so a sigma there is good to
about 10 %) the 0.3 um sigma falls from 16.5 to 13.8 mV and the 2 um one moves little (14.0 to
13.4 mV). Most of what is left is the PMOS diode's own global terms, which no NMOS sink follows in
the statistics, where NMOS and PMOS are drawn apart: a lone PMOS diode at a fixed 18 nA has a
sigma of 11.2 mV over 60 die whatever its width (0.8/20, 2/50 and 1/20 all read 11.2 to 11.3 mV),
and with the PMOS terms held the 2 um sink's sigma is 6.5 mV. The dead die 10100 and 10228 held OK
low with every sink (BK at 0.36 V, BOK at 2 uV, NB regulated): the old bias-ok flag of review X2,
mended since ("The bias-ok flag on one channel width").

Chosen: the 0.5 um sink. Over the die it spreads the drop almost as little as the wide sinks
(14.6 against 14.0 mV, 16.5 mV with 0.3 um), because a 0.5 um channel moves only a little with
the narrow-width term, and it still cancels enough of the diode's shift at the kit's corners that
the nine combinations (1.308:1) fit the 16 codes' reach with both ends of the ±30 mV window
(c0 from 722 to 980 mV, 1.357:1), which neither wide sink does (1.385 and 1.422). The divider is
centred for it (`DROP = 0.407` in `ip/gen_divider.py`, from 0.425 V), and the nine combinations
then pick codes 0 to 15 (`make process`, below), so `trim_centre`'s aim of codes 2 to 13 is
not met: with a span of 1.308:1 there is no room for two spare codes at each end, and the
narrow sink that leaves that room is the one that spreads the drop most over the die. The sink
draws 0.69 of the unit at ss 0 C (0.60 with the narrow one), and the assert at slow is 1.08 us
on the schematic against 1.13 us, and 1.59 us with the core extracted (`.ci/run` of 4441ec0)
against 1.68 us on c3e7fbc; the function row at slow is met there, its brown-outs pulling RST_N
low at 0.8001 V against its 0.8 V. The start-up at ss, 1.32 V, 0 C, already over its 5 us,
got slower with the new sink and the one-width flag together: 5.29 us against 5.06 us (`.ci/run`
of 4441ec0 against that of c3e7fbc). No run split the two changes' shares; the row stays in
`signoff/pending` for the bias's own start-up work. With the divider centred, the 16 codes bring drops of 360.2 to
459.9 mV to a 0.95 V trip, and none of the 300 die (372.7 to 456.7 mV, the old flag's two dead
die aside) lies outside; the whole-circuit trim of `make statistics` is the measure that counts.

## The assert at slow: VREF's lag, and a slew feed on the sink (review X3)
Runs: a probe of the brownout deck at slow (ss, 1.08 V, 0 C, wcs passives) as `signoff sim`
wrote it for c30871a (core extracted, code 4), the supply falling at 0.1 V/us from 1.08 V, with
VREF, VTAP, O1, O2 and GOOD saved; variants of it with one device added or changed at a time.
- What slows it. Before the fall the drop is 436.1 mV. When the supply crosses the static trip
  (0.959 V) the drop is 412.7 mV, and when GOOD falls 402.3 mV: VREF lags by 23 to 34 mV. The
  input overdrive (VTAP − VREF) crosses zero only 0.50 us after the supply crosses the trip, and
  GOOD falls 1.08 us later with 45.8 mV of overdrive; RST_N is low at 0.8001 V, 1.59 us after
  the crossing. VREF falls on the sink's current alone once the diode's current collapses: its
  load to VSS (the comparator's input pair and the wiring, about 100 fF by the lag) needs about
  10 nA at 0.1 V/us, and the 0.5 um sink carries 9 nA at ss 0 C.
- Tried, on the same probe (time from the supply crossing the trip to GOOD falling):
  - 300 fF from VDD to VREF: 1.25 us, but it slows the reference's settling after start-up
    (startup bench: 7.68 us at slow against 4.93 us, 5.62 us at typ, 8.07 us at ss_cold_high
    against 5.29 us in CI): not kept.
  - the feed removed: 1.44 us; the feed's switch at the stack's VDD end: 1.48 us; the second
    stage's PMOS at 1/1 in place of 0.3/1: 1.64 us, slower.
  - an ideal extra sink on VREF during the fall only: 0.96 us with 5 nA, 0.58 us with 10 nA.
- Fix: a slew feed. A 54 fF cap_cmim (`xcf`) from VDD to RX, the sink's cascode source: as the
  supply falls the cap pulls RX down and the cascode sinks C dV/dt more from VREF (5.4 nA at
  0.1 V/us), which is what VREF's load to VSS asks, with no DC current and no change to the
  drop. A short NMOS (`xmcr`) holds RX at VSS until OK, as `xmcl` holds VREF: without it the
  cap lifts RX with the supply at power-up and the sink stays off until it discharges. On the
  probe: 0.94 us; with the feed's switches at the VDD end as well, 0.83 us. The start-up is
  unchanged (`signoff sim` of the startup bench with the cap and the clamp added to c30871a's
  deck: 4.93, 3.62 and 2.35 us at slow, typ and fast; 5.15 us at ss_cold_high). On a
  rising supply the cap takes its current from the sink instead; on the 10 us ramp at slow
  (schematic) GOOD still rises at 1.20 V, well above the static rising trip of 0.97 V.
- The comparator's feed switches moved to the stack's VDD end, so O1 carries the stack's last
  drain and no switch (review X3 found the closed switch's capacitance on O1 worth about 0.1 us).
  The comparator alone crosses in 0.53, 0.60 and 0.48 us on the schematic (typ, slow, fast),
  against 0.59, 0.67 and 0.52 us before.
- On the schematic of 6dce895 the brownout bench at slow asserts in 0.43 us (1.107 us before,
  review X3), and the function bench's brown-outs pull RST_N low at 0.917 V; dips at slow hold
  99.7 %.
- With the core drawn and extracted (`.ci/run` of fbb79cc): assert 0.72, 0.83 and 0.56 us (typ,
  slow, fast; 1.59 us at slow on 4441ec0), RST_N low at 0.877 V at slow in the function bench,
  start-up 4.95 us at slow and 5.16 us at ss_cold_high (5.29 us on 4441ec0, still pending).
- The RX clamp was drawn first as a 0.3/1: a 1 um channel's low threshold leaked enough at ff,
  70 C to lift the drop 4.3 mV, and the trip drift at fast read +17.0 mV against the ±15 mV
  stretch row (`signoff run signoff/por.toml` in the work tree with that clamp); as a 0.3/0.13,
  like VREF's clamp, it reads +9.2 mV (`.ci/run` of fbb79cc).

## The strobed trip: the feed from the register's state (review X5)
Each window woke the comparator in its bad state (O2 pulled up while EN is low), so the feed,
switched by O2, was off, and a sample read good only past the bad-to-good threshold, about 2 mV
higher at the input than the falling one (4.5 mV at the supply), and only after a slow decision
near it: the strobed trip sat 7 to 9 mV above the always-on one. The feed now has a second
switch, on while HELD is high. In the strobed mode HELD is the last sample, so a window wakes
with the feed on and decides against the falling threshold, as the always-on comparator does; a
bad sample drops RST_N, which ends the strobed mode. In the always-on mode HELD is GOOD, so the
second switch adds nothing but a few ns of logic delay to the feed's cut on a falling input;
the O2 switch still snaps GOOD through mid-supply on a rising one. An inverter in the comparator
makes HELD's switch gate, and the comparator gained the port HELD.

Two benches carry the review's cases as rows, each with its own trim pick and its own always-on
trip (MODE = 0, 0.05 mV/us from 20 mV above a coarse trip), through `benches/strobed_start.inc`:
`strobe_trip` lowers the supply from 8 mV above that trip in MODE = 1, 1 mV each 1.2 first off
phases (about 0.8 mV a window), and takes the
strobed trip midway between the supply at the last window that read good and at the first that
read bad; `strobe_park` holds the supply 5 mV above the trip for 21 periods. On the schematic of
6dce895 (`signoff sim --schematic`) the strobed trip minus the always-on one is +0.40, +0.45 and
+0.75 mV (typ, slow, fast), and at typ 28 windows parked 5 mV above held RST_N at 99.998 %.
Three first runs of the trip bench failed on their own measures. One read the release time
after `destroy all` had dropped it; the times now pass between runs as `set` variables, as in
the strobe bench. Two read the supply at a time printed with seven digits, which can land past
the run's end when a stop condition cuts it just after the last edge; the supply is now read
1 us before each window's end.

With the core extracted (`signoff run signoff/por.toml` in the work tree at c09b689, the RX clamp
still a 0.3/1) the
difference read +1.13, +0.45 and +2.17 mV, the fast one over its ±2 mV. Probes of that run's deck
at fast, the supply held 1.5, 2.5 and 3.5 mV above the always-on trip:
- Each window begins with the tap at the supply (the string floats while EN is low) and the
  comparator overloaded. The string's compensation divides a supply step, not the EN step at its
  bottom, where rhigh's capacitance to the substrate counts the other way: the tap starts 150 to
  180 mV high and settles with a time constant near 5 us (the divider alone at fast: 0.7 mV off
  after 30 us, 0.1 mV after 40 us). At 0.975 V the window at fast is 33.8 us (43 us at 1.32 V).
- A sample 2.5 mV above read good 31.6 us into the window, 1.5 mV above never. A window of 42 us
  (window cap 11.4 um) read good at 1.5 mV after 35.5 us in the held probe, but the trip bench
  on it still read +2.06 mV, and +2.02 mV with the window at 69 us (window and off-phase caps 13
  and 42.4 um): once GOOD rises near the threshold, the pair's kickback moves VREF by about
  1.3 mV up and then 1 mV down over several us, and GOOD can fall back before the sample. The
  oscillator was left as it was.
- Part was the reference figure: at 0.05 mV/us the always-on comparator decides tens of us
  after its threshold, so its trip reads low, by 0.65, 0.09 and 0.17 mV at fast, typ and slow
  against a 0.01 mV/us pass (same run, leaky clamp). The bench ended the always-on search with
  a 0.01 mV/us pass over 5 mV around the 0.05 mV/us trip; the fast figure fell from +2.17 to
  +1.46 mV with it, and the short RX clamp (above) moved the fast trip by about 9 mV. In the `.ci/run`
  of fbb79cc: +1.14, +0.45 and +0.82 mV (typ, slow, fast), and the park held RST_N at 99.997 %
  or more over 26 to 30 windows at each corner.
- After those runs the two always-on passes were made one: 0.01 mV/us from 20 mV above the coarse
  trip (`signoff sim` of strobe_trip at typ, slow and fast, core extracted: always-on trips
  950.64, 960.62 and 964.95 mV, strobed minus always-on +1.14, +0.45 and +0.82 mV, as in CI;
  strobe_park at fast: 30 windows, 99.997 %).

## The comparator's hysteresis, measured alone
The comparator's own bench now sweeps INM through INP at 0.02 mV/us up and back, HELD tied to
GOOD, and prints the hysteresis for a row of at least 1 mV (review X3's aim). On the schematic:
2.02, 1.31 and 1.91 mV (typ, slow, fast); the feed carries 0.45, 0.16 and 1.3 nA with GOOD high
(the comment beside it said 0.5 nA; review X3 read 0.26 nA at slow).
