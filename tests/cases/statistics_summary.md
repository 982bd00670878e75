# Statistical die (3, seeds 10001-10003)

From build/statistics/spec/statistics/*/die.txt: the kit's mos_tt_stat, res_typ_stat and cap_typ_stat with
mismatch, one seed a die, trimmed at 27 C by the trim bench's search; the picked code kept at 0
and 70 C.

Untrimmed trip (code 8, 27 C), 3 die: mean 898.9 mV, sigma 25.59 mV.
Drop where GOOD falls (code 8, 27 C), 3 die: mean 402.3 mV, sigma 12.30 mV.

No code within 950 +- 30 mV at 27 C: 0
OK never rises: 1
- seed 10002; OK low at 27 C, 0 C, 70 C; OK low at the ramp's top
A trip not found, OK high: 0
Trimmed trip outside 920-980 mV at 0 or 70 C: 0

Farthest trimmed trip at 0 or 70 C: 955.9 mV (seed 10001, 0 C).

1 of 3 die fail: seeds 10002.
