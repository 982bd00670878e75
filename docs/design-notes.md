# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from
schematic runs at the corner named, on the development decks of the time unless a bench is named.

## Reference overshoot after the start-up kick
On a 10 us ramp at typ, VREF rose to 1.19 V at the end of the ramp and took 10 us to settle back
to 0.60 V. The start-up node was discharged only by a short-channel mirror of NB, about 1 nA, so
the start-up device kept pulling PB low for about 10 us and the PMOS source of the reference
branch overdrove the diode stack. The start-up node is now cleared by a separate device driven
from an "alive" flag (a 0.75 nA branch that goes high as soon as the PMOS mirror conducts), and
the kick device was made weaker (W/L 0.15/2). VREF now peaks at 0.623 V and the start-up
branch carries only leakage once the bias runs.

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

## Reference spread over process exceeds the trim reach (open)
VREF at a 0.95 V supply is 0.591 V at typ, 0.706 V at slow (ss, 0 C) and 0.499 V at fast (ff,
27 C): +19 % and −16 %, against a trim reach of ±12 %. The diode stacks use W = 0.15 um devices
to reach IF ≈ 3 at 10 nA, and narrow devices move by about ±70 mV over process where W = 1 um
devices move by ±36 mV. Raising IF at nanoamp currents needs small W/L, so wide devices are not
a direct fix; the reference must gain a term that cancels the threshold shift. Until then the
falling trip cannot be trimmed to 0.95 V at slow and fast, and at slow (1.08 V supply) the
untrimmed rising trip lies above the supply. The rows that follow from this are in
signoff/pending.

## Slow VTAP settling after GOOD switches the hysteresis segment
The compensation caps are matched to the string with the hysteresis segment in (GOOD = 1). While
GOOD = 0 the segment is shorted, the capacitive and resistive ratios differ by about 20 %, and
after GOOD rises VTAP settles to its new ratio with the 5.5 us compensation time constant. The
rising trip on fast ramps is therefore late; the static rising trip is taken from a slow ramp,
and the falling (assert) direction, which matters for timing, is the compensated state.
