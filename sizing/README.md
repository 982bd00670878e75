# sizing

EKV all-region sizing for the lv devices of the kit: ngspice sweeps, EKV fits, gm/ID tables, device widths.

```
python3 -m sizing                         # sweep 3 corners, fit, print tables and device widths
python3 -m sizing --skip-sweep            # fit the sweep files already in build/sizing
python3 -m sizing --corner typ            # one corner (device widths need typ)
python3 -m sizing --check ip/*.sp         # also check netlist W/L against devices.toml
python3 -m sizing --kit ihp-sg13g2        # the only known kit; must be under PDK_ROOT
python3 -m pytest tests/test_sizing*.py   # needs build/sizing/fits.json for the netlist tests
```

## sweeps
One deck a corner (`build/sizing/<corner>/sweep.sp`), all 7 lengths of both types side by side, W = 1 um, ng = 1, source and bulk at 0, p mirrored by E sources.

| file | sweep | gives |
|---|---|---|
| idvg.txt | VG -0.4..1.2 V at VD 0.58, 0.6, 0.62 V | gm/ID, n, gds |
| idvs.txt | VS 0..1.2 V, VG = VD = 1.2 V | Kp |
| idvd.txt | VD 0..1.2 V, VG 0.2..1.2 V by 25 mV | Vdsat, VA |
| cgg.txt | gate ramp 1.6 V in 160 ns at VD 0.6 V | Cgg = iG / (dVG/dt) |
| ac.txt | ac at VG 0.6 V, 1 MHz | Cgg = Im(iG) / w, check of the ramp |

## fits
- n = 1 / (UT max gm/ID), on the source current where it agrees with the drain current within 2 % (below that, junction and gate leakage).
- Kp = (2/n) (max d sqrt(ID)/dVS)^2 L/W; it includes channel-length modulation at VDS = 1.2 V - VS.
- IS per square = 2 n Kp UT^2.
- Vdsat = peak of d3ID/dVD3 on the VD curve whose IF at VD 0.6 V is nearest 10; VA = intercept / slope of the line fitted to that curve from 1.5 Vdsat to 1.2 V.
- fT = gm / (2 pi Cgg).

## devices.toml
One table a cell, one inline table a device: `type`, `id` (A), `if`, `l` (um), `serves`, optional `stack = k` (instances `<name>a`..., each of length l, sized as one device of length k l). W = ID k L / (IF 2 n Kp UT^2) with n, Kp of the typ fit interpolated in log L, rounded to 0.01 um; W outside 0.15..10 um or L outside 0.13..10 um is clamped and reported as an error. A switch or gate carries a fixed `w` instead of `id` and `if`. A name with `*`, `?` or `[..]` covers every instance it matches.

## outputs (build/sizing/, not committed)
fits.json (n, kp, is_square, va, vdsat, Cgg per corner, type, L), tables.md, devices.md, <corner>/ sweep files and logs.

The fitting failures met while building the tool are in the design notes.
