# OTA sizing by the tool

Written by `python3 doc/sizing_report.py` from the runs in its docstring, on commit b103f13. The sizing is `linsize size designs/ota/sizing.toml --seed 1 --global-population 40 --global-generations 80 --keep 7 --race-steps 3 --steps 20 --generations 12 --population 24` at commit 74e9f76, clean tree, 2026-12-26 (build/size/report.json), which ran 5,468 candidates on the table model at 442,908 candidate-points and 14 in ngspice at 1,134, in 451 s on 8 jobs. The random start is `linsize size designs/ota/sizing.toml --seed 1 --global-population 40 --global-generations 80 --keep 7 --race-steps 3 --steps 20 --generations 12 --population 24 --no-guess` (build/size_cold/report.json). The sign-off figures come from signoff run signoff/ota.toml -j 3 on the sizing of commit b103f13 (verdict PASS), on the extracted netlist with R and C, the box from Magic's layout of the chosen sizing (build/ota/ota.gds), the rates from `make bench` (build/bench.txt) and the families from `python3 doc/families.py report` (doc/ota_families.json).

## Area

| sizing | model area (um2) | bounding box (um2) |
|---|---|---|
| committed before this run (commit 29eba07) | 1,335.7 | 1,334 |
| least area under the binding rows alone, chosen by the run (designs/ota/sizing.toml) | 1,443.7 | 1,443 |

The chosen sizing: M1 6 x 5.65/1.45, M2 6 x 5.65/1.45, M3 3 x 2.65/1.25, M4 3 x 2.65/1.25, M5 3 x 1.9/1.7, M6 5 x 1.9/1.7, M7 28 x 1.9/1.7, M8 12 x 6.5/0.95, CM 2 x 9.72 x 15.16, RZ l 13.5.

## Search stages

The search runs a global stage on the table model at every point, polishes its kept candidates and the engine's guess by trust regions on the table model, refines the best of those by trust regions in ngspice, runs NSGA-II on the table model for the stretch rows, and takes the finalists to ngspice. Each stage's counts come from the run's report.

| stage | search | runs on | table-model candidates | table-model candidate-points | ngspice candidates | ngspice candidate-points | seconds | core-seconds at the bench's rates |
|---|---|---|---|---|---|---|---|---|
| global | differential evolution from the guess and seeded draws | table model | 3,240 | 262,440 | 0 | 0 | 95.0 | 447 |
| polish | trust regions from the kept candidates and the guess | table model | 1,560 | 126,360 | 0 | 0 | 101.3 | 215 |
| refinement | trust regions raced for a few steps, then the best alone | table model and ngspice | 381 | 30,861 | 11 | 891 | 221.2 | 456 |
| front | NSGA-II for the stretch rows | table model | 287 | 23,247 | 0 | 0 | 8.2 | 40 |
| finalists | the finalists at every point, with the slew bench | ngspice | 0 | 0 | 3 | 243 | 24.8 | 110 |
| all |  |  | 5,468 | 442,908 | 14 | 1,134 | 450.5 | 1,268 |

The rates are those of `make bench` (build/bench.txt):

- 18 evaluations (3 candidates at 6 points): batch evaluator 2.21 a core-second, one deck a point through .lib 0.0653 a core-second, ratio 33.9; the two ways agree on phase margin
- search's table-model candidates (arranged, then the table model at 81 points): 586.5 candidate-points a core-second

At 2.21 evaluations a core-second in ngspice and 586.5 candidate-points a core-second on the table model, the counts take 1,268 core-seconds (755 on the table model, 513 in ngspice). The run took 451 s on 8 jobs, or 3,610 core-seconds. The trust regions' searches of the area model are not counted as candidate-points, and they take the rest of the time.

## Stretch rows

The second objective sums each stretch row's shortfall against its limit (offset sigma from the kit's threshold mismatch and the .op's gm3/gm1 at tt, noise and psrr from the benches' own circuit at the nine corners, slew as the lesser of I5/CM and I7/(CL + CM) until the finalists, whose slew comes from the slew bench's transient). The cost of a row is the least model area of a candidate that meets it, less the binding-only area.

| row | search figure of the chosen sizing | least area meeting it (um2) | cost (um2) |
|---|---|---|---|
| offset_sigma | 2.87 mV | 1,444 | +0 |
| noise | 40.9 nV/rtHz | 1,444 | +0 |
| psrr | 57.2 dB | 1,444 | +0 |
| slew | 3.39 V/us | 1,444 | +0 |

The chosen sizing meets noise, offset_sigma, psrr, slew by the search figures, and the sign-off's figures follow.

## Worst extracted figure of every row

| row | limit | worst | where |
|---|---|---|---|
| dc_gain | at least 60 dB | 60.84 dB | fs, 85 C, 1.08 V |
| gbw | at least 5 MHz | 6.533 MHz | ss_rc_high, 85 C, 1.08 V |
| phase_margin | at least 55 deg | 58.62 deg | ff_rc_low, 85 C, 1.08 V |
| supply_current | at most 80 uA | 36.43 uA | sf, 85 C, 1.32 V |
| output_swing | at least 0.6 V in the inverting gain of -1 with 100 kOhm input and feedback resistors | 0.918 V | fs, 85 C, 1.08 V |
| offset_sigma | at most 3 mV | 2.57 mV | tt, sigma of 30 samples |
| noise | at most 50 nV/rtHz | 40.9 nV/rtHz | ss_rc_high |
| psrr | at least 50 dB | 56.8 dB | ss_rc_high |
| slew | at least 3 V/us | 3.21 V/us | ss_rc_high |
| offset_systematic | measured | -1.06 to -0.94 mV | fs; tt |
| cmrr | measured | 62.6 to 82.6 dB | fs; sf |
| output_impedance | measured | 86 to 94 kOhm | sf; fs |
| step_gbw | measured | 10.71 to 15.04 MHz | ss_rc_high; ff_rc_low |
| area | at most 5000 um2 | 1,443 um2 | bounding box |

With 10 kOhm resistors the swing fails the row at low supply and 85 C, because M7 must carry their current.

## Speed comparison

The random start is the same command with `--no-guess`, at commit b103f13, with uncommitted changes, 2026-12-27. The counts to the first feasible design and to the first within 1% of a run's own least area are of candidates run in ngspice.

| start | report | to the first feasible | to within 1% of its least area | its least area (um2) | table-model candidates |
|---|---|---|---|---|---|
| engine's first guess | build/size/report.json | 3 | 11 | 1,443.7 | 5,468 |
| random draws | build/size_cold/report.json | 1 | 8 | 1,597.4 | 5,113 |
| random draws over the guess | | 0.33 | 0.73 | | 0.94 |

## Families of own specifications

We sized the OTA for each member of the families in tests/cases/families.toml with `python3 doc/families.py size`. Every member changes one row of the locked table (signoff/ota.toml), or the load at every corner, and the members of an axis run from the strictest to the loosest. Areas are model areas. The worst figures are those of the sizing that meets the binding rows alone, at every point of the member's own table.

| member | change | binding-only area (um2) | chosen area (um2) | worst gain | worst GBW | worst phase margin | worst supply current | worst swing | command |
|---|---|---|---|---|---|---|---|---|---|
| load4pf | cload 4 pF at every corner | 1,605.6 | 1,605.6 | 61.02 dB at fs 85 C 1.08 V | 6.328 MHz at ss_rc_high 85 C 1.08 V | 58.59 deg at ff_rc_low 85 C 1.08 V | 40.24 uA at sf 85 C 1.32 V | 0.903 V at fs 85 C 1.08 V | `linsize size designs/ota/sizing.toml --seed 1 --global-population 40 --global-generations 80 --keep 7 --race-steps 3 --steps 20 --generations 12 --population 24 --config tests/cases/ota_load4pf.toml` |
| load3pf | cload 3 pF at every corner | 1,552.9 | 1,552.9 | 61.03 dB at sf -40 C 1.08 V | 6.587 MHz at ss_rc_high 85 C 1.08 V | 58.14 deg at ff_rc_low 85 C 1.08 V | 46.66 uA at sf 85 C 1.32 V | 0.926 V at fs 85 C 1.08 V | `linsize size designs/ota/sizing.toml --seed 1 --global-population 40 --global-generations 80 --keep 7 --race-steps 3 --steps 20 --generations 12 --population 24 --config tests/cases/ota_load3pf.toml` |
| locked | none, the locked table | 1,443.7 | 1,443.7 | 61.00 dB at fs 85 C 1.08 V | 6.864 MHz at ss_rc_high 85 C 1.08 V | 58.07 deg at ff_rc_low 85 C 1.08 V | 36.37 uA at sf 85 C 1.32 V | 0.918 V at fs 85 C 1.08 V | `linsize size designs/ota/sizing.toml --seed 1 --global-population 40 --global-generations 80 --keep 7 --race-steps 3 --steps 20 --generations 12 --population 24` |
| gbw10 | gbw at least 10 MHz | 2,488.6 | 2,488.6 | 61.14 dB at sf -40 C 1.08 V | 11.462 MHz at ss_rc_high 85 C 1.08 V | 58.97 deg at ff_rc_low 85 C 1.08 V | 67.37 uA at sf 85 C 1.32 V | 0.918 V at fs 85 C 1.08 V | `linsize size designs/ota/sizing.toml --seed 1 --global-population 40 --global-generations 80 --keep 7 --race-steps 3 --steps 20 --generations 12 --population 24 --config tests/cases/ota_gbw10.toml` |
| gbw7p5 | gbw at least 7.5 MHz | 2,427.9 | 2,427.9 | 61.11 dB at sf -40 C 1.08 V | 9.675 MHz at ss_rc_high 85 C 1.08 V | 59.48 deg at ff_rc_low 85 C 1.08 V | 56.92 uA at sf 85 C 1.32 V | 0.920 V at fs 85 C 1.08 V | `linsize size designs/ota/sizing.toml --seed 1 --global-population 40 --global-generations 80 --keep 7 --race-steps 3 --steps 20 --generations 12 --population 24 --config tests/cases/ota_gbw7p5.toml` |
| gbw2p5 | gbw at least 2.5 MHz | 1,173.1 | 1,264.7 | 61.09 dB at fs 85 C 1.08 V | 3.740 MHz at ss_rc_high 85 C 1.08 V | 58.40 deg at ff_rc_low 27 C 1.32 V | 21.82 uA at sf 85 C 1.32 V | 0.902 V at fs 85 C 1.08 V | `linsize size designs/ota/sizing.toml --seed 1 --global-population 40 --global-generations 80 --keep 7 --race-steps 3 --steps 20 --generations 12 --population 24 --config tests/cases/ota_gbw2p5.toml` |
| idd30 | supply_current at most 30 uA | 1,493.1 | 1,493.1 | 61.45 dB at fs 85 C 1.08 V | 6.028 MHz at ss_rc_high 85 C 1.08 V | 58.58 deg at ff_rc_low 85 C 1.2 V | 27.62 uA at sf 85 C 1.32 V | 0.898 V at fs 85 C 1.08 V | `linsize size designs/ota/sizing.toml --seed 1 --global-population 40 --global-generations 80 --keep 7 --race-steps 3 --steps 20 --generations 12 --population 24 --config tests/cases/ota_idd30.toml` |
| idd40 | supply_current at most 40 uA | 1,492.7 | 1,492.7 | 61.10 dB at fs 85 C 1.08 V | 6.367 MHz at ss_rc_high 85 C 1.08 V | 58.49 deg at ff_rc_low 85 C 1.2 V | 30.25 uA at sf 85 C 1.32 V | 0.909 V at fs 85 C 1.08 V | `linsize size designs/ota/sizing.toml --seed 1 --global-population 40 --global-generations 80 --keep 7 --race-steps 3 --steps 20 --generations 12 --population 24 --config tests/cases/ota_idd40.toml` |
| gain64 | dc_gain at least 64 dB | 2,274.7 | 2,493.6 | 65.84 dB at fs 85 C 1.08 V | 5.841 MHz at ss_rc_high 85 C 1.08 V | 63.05 deg at ff_rc_low 85 C 1.08 V | 42.66 uA at sf 85 C 1.32 V | 0.940 V at fs 85 C 1.08 V | `linsize size designs/ota/sizing.toml --seed 1 --global-population 40 --global-generations 80 --keep 7 --race-steps 3 --steps 20 --generations 12 --population 24 --config tests/cases/ota_gain64.toml` |
| swing0p7 | output_swing at least 0.7 V | 1,443.7 | 1,443.7 | 61.00 dB at fs 85 C 1.08 V | 6.864 MHz at ss_rc_high 85 C 1.08 V | 58.07 deg at ff_rc_low 85 C 1.08 V | 36.37 uA at sf 85 C 1.32 V | 0.918 V at fs 85 C 1.08 V | `linsize size designs/ota/sizing.toml --seed 1 --global-population 40 --global-generations 80 --keep 7 --race-steps 3 --steps 20 --generations 12 --population 24 --config tests/cases/ota_swing0p7.toml` |

A looser table admits every sizing that meets a stricter one, so its least area should never be larger. For each adjacent pair of an axis, the stricter member's binding-only sizing is run in ngspice under the looser member's table at every point, with the search's guard bands. The rule is broken where that sizing meets the looser table with less area than the looser run found, and every broken axis is listed in signoff/pending as sizer:monotone:AXIS.

| axis | stricter | looser | stricter's area (um2) | looser's area (um2) | stricter sizing under the looser table | rule |
|---|---|---|---|---|---|---|
| load | load4pf | load3pf | 1,605.6 | 1,552.9 | meets it, 1,605.6 um2 | held |
| load | load3pf | locked | 1,552.9 | 1,443.7 | meets it, 1,552.9 um2 | held |
| gbw | gbw10 | gbw7p5 | 2,488.6 | 2,427.9 | meets it, 2,488.6 um2 | held |
| gbw | gbw7p5 | locked | 2,427.9 | 1,443.7 | meets it, 2,427.9 um2 | held |
| gbw | locked | gbw2p5 | 1,443.7 | 1,173.1 | meets it, 1,443.7 um2 | held |
| supply_current | idd30 | idd40 | 1,493.1 | 1,492.7 | meets it, 1,493.1 um2 | held |
| supply_current | idd40 | locked | 1,492.7 | 1,443.7 | meets it, 1,492.7 um2 | held |
| dc_gain | gain64 | locked | 2,274.7 | 1,443.7 | meets it, 2,274.7 um2 | held |
| output_swing | swing0p7 | locked | 1,443.7 | 1,443.7 | meets it, 1,443.7 um2 | held |

Area against the GBW limit (doc/ota_families/area_gbw.svg):

| GBW limit (MHz) | member | binding-only area (um2) | chosen area (um2) |
|---|---|---|---|
| 2.5 | gbw2p5 | 1,173.1 | 1,264.7 |
| 5 | locked | 1,443.7 | 1,443.7 |
| 7.5 | gbw7p5 | 2,427.9 | 2,427.9 |
| 10 | gbw10 | 2,488.6 | 2,488.6 |

![Binding-only model area against the GBW limit](ota_families/area_gbw.svg)

Binding-only model area of each sized member of the gbw axis against its GBW limit, drawn by `python3 doc/families.py report` from doc/ota_families.json.

## Tail mirror

The architecture asked for the tail current within 5% of its mirror value as a constraint. At fs, -40 C and 1.08 V the pair's VGS leaves the tail sink 0.11 to 0.15 V even with the widest pair of the space in weak inversion, and a single finger of the sink at that VDS reaches 0.95 of its mirror value only at L of 4 to 8 um (a sweep at fs and -40 C: 0.93 to 0.947 at 0.15 V, 0.94 to 0.96 at 0.2 V). M7 shares the sink row's length, so such a row takes twice the area row's 5,000 um2 (one such sizing below). Three runs held the window as a constraint, all before the screen's floor was found and fixed, so their least violations are floors; no run of the fixed optimiser held it:

| run | constraints | least violation |
|---|---|---|
| 400 TPE trials, 10 NSGA-II generations of 24 | layout refusals not yet a constraint | no feasible candidate; the least violation (tail at its edge, the rest met) is a floor from the screen |
| 400 TPE trials, 20 NSGA-II generations of 24 | layout refusals not yet a constraint | no feasible candidate; the least violation came from a sizing that the layout writer refuses (load fingers of 1 um). With 1.5 um fingers it holds I5/I6 at 0.950 at 81 points but misses GBW (4.24 MHz) and phase margin (20.6 deg), with a model area of 10,708 um2 |
| 400 TPE trials, 20 NSGA-II generations of 24 | layout refusals a constraint | no feasible candidate; least violation I5/I6 0.978 with the rest met at the screen points |

The window is therefore a goal of the second objective (its excess over 5% is added to the stretch shortfall), and stays listed in signoff/pending. The chosen sizing holds I5/I6 at 0.861 at fs -40 C 1.08 V, its worst dominant point.

## Notes of the run

- global stage: 3240 candidates on the table model, 182 feasible there; kept 2113 um2, 2195 um2, 2203 um2, 2233 um2, 2236 um2, 2257 um2, 2258 um2
- trust regions on the table model: 2022 um2, 1600 um2, violation 0.003, 2122 um2, 1945 um2, 1812 um2, 2037 um2, violation 0.007, 1638 um2, violation 0.199; the race starts from 1533 um2, 1638 um2, 1812 um2
- start 1: step 1 scale 1.0 radius 0.075: area 1449, merit 1.0785 against 1.0308 (table model 0.9695), violation 0.045
- start 1: step 2 scale 0.25 radius 0.037: area 1526, merit 1.0221 against 1.0308 (table model 1.0221), violation 0.000
- start 1: step 3 scale 1.0 radius 0.019: area 1490, merit 0.9975 against 1.0221 (table model 0.9975), violation 0.000
- start 1: step 4 scale 1.0 radius 0.019: area 1472, merit 0.9855 against 0.9975 (table model 0.9855), violation 0.000
- start 1: step 5 scale 1.0 radius 0.019: area 1472, merit 0.9855 against 0.9855 (table model 0.9855), violation 0.000
- start 1: step 6 scale 1.0 radius 0.009: area 1469, merit 0.9833 against 0.9855 (table model 0.9833), violation 0.000
- start 1: step 7 scale 1.0 radius 0.009: area 1454, merit 0.9777 against 0.9833 (table model 0.9772), violation 0.004
- start 1: step 8 scale 1.0 radius 0.009: area 1444, merit 0.9664 against 0.9777 (table model 0.9664), violation 0.000
- start 1: 8 steps (went on alone): 1444 um2, every constraint met at all 81 points
- start 2: 0 steps: least violation 0.0085 at 1638 um2
- start 3: 0 steps: 1812 um2, every constraint met at all 81 points
- finalists in ngspice at every point: 1444 um2 3.39 V/us, 1449 um2 violation 0.015, 2009 um2 violation 0.035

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
