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

## Table model against the batch evaluator

The table model (`linsize.screen`) solves the follower's operating point from the device tables by Newton, then the small-signal network with CM, RZ and the load over frequency, and the swing from the inverting stage as the swing bench measures it. It is held to the batch evaluator on the committed sizing and 10 sizings drawn from the space, at all 81 points, by `linsize agree designs/ota/sizing.toml --draws 10 --seed 1 -j 6` at commit c7a4717, clean tree, 2026-12-26.

| figure | tolerance | worst error | model | evaluator | where |
|---|---|---|---|---|---|
| gain (dB) | 1 | -0.3114 | 64.99 | 65.3 | sizing 10 at fs 85 C 1.08 V |
| GBW | 5% | -4.24% | 15.69 | 16.38 | sizing 8 at ss -40 C 1.32 V |
| phase margin (deg) | 3 | -2.254 | 56.92 | 59.18 | sizing 2 at sf 85 C 1.32 V |
| supply current | 3% | -0.66% | 48.23 | 48.56 | sizing 2 at fs -40 C 1.32 V |
| swing (V) | 0.02 | +0.005808 | 0.842 | 0.8362 | sizing 3 at sf -40 C 1.08 V |
| headroom of M1 (V) | 0.01 | +0.004151 | 0.6948 | 0.6906 | sizing 10 at fs -40 C 1.32 V |
| headroom of M2 (V) | 0.01 | +0.002812 | 0.5961 | 0.5933 | sizing 10 at ff 85 C 1.32 V |
| headroom of M3 (V) | 0.01 | -0.003549 | 0.5779 | 0.5814 | sizing 8 at ss -40 C 1.32 V |
| headroom of M4 (V) | 0.01 | -0.003482 | 0.1494 | 0.1529 | sizing 5 at fs 85 C 1.32 V |
| headroom of M5 (V) | 0.01 | -0.002586 | 0.07771 | 0.0803 | sizing 10 at ff 85 C 1.32 V |
| headroom of M6 (V) | 0.01 | +0.001121 | 0.5233 | 0.5222 | sizing 3 at ss -40 C 1.2 V |
| headroom of M7 (V) | 0.01 | +0.0008206 | 0.4648 | 0.464 | sizing 2 at ff 85 C 1.32 V |
| headroom of M8 (V) | 0.01 | +0.003549 | 0.5526 | 0.5491 | sizing 2 at tt 85 C 1.32 V |

Points outside a tolerance, by sizing (0 is the committed sizing): 0: 0, 1: 0, 2: 0, 3: 0, 4: 0, 5: 0, 6: 0, 7: 0, 8: 0, 9: 0, 10: 0.

| swing point | table model (V) | batch evaluator (V) | swing bench (V) |
|---|---|---|---|
| tt 27 C 1.2 V | 1.0566 | 1.0561 | 1.0572 |
| fs 85 C 1.08 V | 0.8846 | 0.8831 | 0.8848 |

At tt 27 C 1.2 V the model's gain is 66.15 dB, against 66.20 dB from gm2 gm8 / ((gds2 + gds4)(gds7 + gds8)) with its own values (gm2 3.054e-05 S, gm8 0.0002092 S, gds2 4.59e-07 S, gds4 1.635e-07 S, gds7 2.152e-06 S, gds8 2.872e-06 S).

`linsize bench` on the same commit:

- 18 evaluations (3 candidates at 6 points): batch evaluator 1.71 a core-second, one deck a point through .lib 0.0705 a core-second, ratio 24.2; the two ways agree on phase margin
- table model on the same 18 evaluations: 128.5 candidate-points a core-second
- table model on 16 sizings at 81 points: 1107 candidate-points a core-second
- table model against the batch evaluator: 649.4 times as many a core-second
