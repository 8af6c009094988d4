# OTA sizing by the tool

Written by `python3 doc/sizing_report.py` from the runs in its docstring, on commit 19290e1. The sizing is `linsize size designs/ota/sizing.toml --trials 32 --seed 1 --steps 60 --generations 8 --population 16` (32 TPE trials, 6713 evaluations of a candidate at a point, report build/size/report.json); the sign-off figures come from signoff run signoff/ota.toml -j 8 on the sizing of commit 2e7679d (verdict PASS), on the extracted netlist with R and C.

## Area

| sizing | model area (um2) | bounding box (um2) |
|---|---|---|
| first sizing (doc/ota_first_sizing.md) | | 1,811 |
| after the repairs, before the optimiser | | 1,961 |
| the tool's sizing on the floorplan before, MiM over the sink row (commit e5477f7) | 1,438 | 1,459 |
| least area under the binding rows alone | 1,454 | not laid out |
| the tool's sizing (committed) | 1,454 | 1,453 |

The committed sizing: M1 8 x 4.4/0.65, M2 8 x 4.4/0.65, M3 1 x 4/1.35, M4 1 x 4/1.35, M5 2 x 2.2/2.25, M6 4 x 2.2/2.25, M7 14 x 2.2/2.25, M8 15 x 2.95/1.05, CM 17 x 17.5, RZ l 16.

## Stretch rows

The second objective sums each stretch row's shortfall against its limit (offset sigma from the kit's threshold mismatch and the .op's gm3/gm1 at tt, noise and psrr from the benches' own circuit at the nine corners, slew as the lesser of I5/CM and I7/(CL + CM)). The cost of a row is the least model area of a candidate that meets it, less the binding-only area.

| row | search figure of the tool's sizing | least area meeting it (um2) | cost (um2) |
|---|---|---|---|
| offset_sigma | 3.41 mV | none met it |  |
| noise | 43.4 nV/rtHz | 1,454 | +0 |
| psrr | 56.4 dB | 1,454 | +0 |
| slew | 2.78 V/us | none met it |  |

The tool's sizing meets noise, psrr by the search figures; the sign-off's figures follow.

A wider front from the same start (24 NSGA-II generations of 24, at commit 2e7679d) chose 2,010.3 um2, meeting noise, offset_sigma, psrr, slew by its figures (offset sigma 2.75 mV, slew 3.56 V/us on the finalists' bench), against 1,453.7 um2 under the binding rows alone. That run is not the committed sizing, whose command is make size's.

## Worst extracted figure of every row

| row | limit | worst | where |
|---|---|---|---|
| dc_gain | at least 60 dB | 60.85 dB | fs, 85 C, 1.08 V |
| gbw | at least 5 MHz | 5.356 MHz | ss_rc_high, 85 C, 1.08 V |
| phase_margin | at least 55 deg | 57.96 deg | ff_rc_low, 27 C, 1.32 V |
| supply_current | at most 80 uA | 25.16 uA | sf, 85 C, 1.32 V |
| output_swing | at least 0.6 V | 0.882 V | fs, 85 C, 1.08 V |
| offset_sigma | at most 3 mV | 3.21 mV | tt, sigma of 30 samples |
| noise | at most 50 nV/rtHz | 43.4 nV/rtHz | ss_rc_high |
| psrr | at least 50 dB | 56.0 dB | ss_rc_high |
| slew | at least 3 V/us | 2.68 V/us | ss_rc_high |
| offset_systematic | measured | 0.11 to 0.36 mV | sf; fs |
| cmrr | measured | 60.0 to 66.5 dB | fs; sf |
| output_impedance | measured | 187 to 199 kOhm | sf; fs |
| step_gbw | measured | 9.03 to 12.05 MHz | ss_rc_high; ff_rc_low |
| area | at most 5000 um2 | 1,453 um2 | bounding box |

## Tail mirror

The architecture asked for the tail current within 5% of its mirror value as a constraint. At fs, -40 C and 1.08 V the pair's VGS leaves the tail sink 0.11 to 0.15 V even with the widest pair of the space in weak inversion, and a single finger of the sink at that VDS reaches 0.95 of its mirror value only at L of 4 to 8 um (a sweep at fs and -40 C: 0.93 to 0.947 at 0.15 V, 0.94 to 0.96 at 0.2 V). M7 shares the sink row's length, so such a row takes twice the area row's 5,000 um2 (one such sizing below). Three runs held the window as a constraint, all before the screen's floor was found and fixed, so their least violations are floors; no run of the fixed optimiser held it:

| run | constraints | least violation |
|---|---|---|
| 400 TPE trials, 10 NSGA-II generations of 24 | layout refusals not yet a constraint | no feasible candidate; the least violation (tail at its edge, the rest met) is a floor from the screen |
| 400 TPE trials, 20 NSGA-II generations of 24 | layout refusals not yet a constraint | no feasible candidate; the least violation came from a sizing that the layout writer refuses (load fingers of 1 um). With 1.5 um fingers it holds I5/I6 at 0.950 at 81 points but misses GBW (4.24 MHz) and phase margin (20.6 deg), with a model area of 10,708 um2 |
| 400 TPE trials, 20 NSGA-II generations of 24 | layout refusals a constraint | no feasible candidate; least violation I5/I6 0.978 with the rest met at the screen points |

The window is therefore a goal of the second objective (its excess over 5% is added to the stretch shortfall), and stays listed in signoff/pending. The tool's sizing holds I5/I6 at 0.878 at fs -40 C 1.08 V, its worst dominant point.

## Engine first guess against a cold start

With the same seed and budget, the run with the engine's first guess evaluated 129 candidates before the first one within 1% of its least feasible area (1,454 um2), and the cold start (`--no-guess`, at commit commit 2e7679d, clean tree, 2026-12-26) 117 before its own (2,908 um2).

## Notes of the run

- dominant points: ff_rc_high 27 C 1.08 V, ff_rc_high 85 C 1.08 V, ff_rc_high 85 C 1.32 V, ff_rc_low 27 C 1.08 V, ff_rc_low 85 C 1.08 V, ff_rc_low 85 C 1.32 V, fs -40 C 1.08 V, fs 85 C 1.08 V, sf -40 C 1.08 V, sf 85 C 1.32 V, ss_rc_high -40 C 1.08 V, ss_rc_high 27 C 1.08 V, ss_rc_high 85 C 1.08 V, ss_rc_high 85 C 1.32 V, ss_rc_low -40 C 1.08 V, ss_rc_low 27 C 1.08 V, ss_rc_low 85 C 1.08 V, ss_rc_low 85 C 1.32 V
- screen points: fs -40 C 1.08 V, sf -40 C 1.08 V, ss_rc_low 27 C 1.08 V
- trust region, 22 steps at 20 points: 1454 um2, every constraint met at all 81 points
- slew bench on 1 finalists at the stretch points: 1454 um2 2.78 V/us
