# OTA characterisation

Written by `python3 doc/characterisation.py` from the runs in its docstring, on commit 52b4363. The sign-off figures come from `signoff run signoff/ota.toml -j 8` on the work tree of commit 52b4363, which ended SIGNOFF PASS. Every figure is on the extracted netlist with R and C unless a table says otherwise.

## Stretch and measured rows at the corners of the specification

The stretch rows run at the nine corners at 27 C and 1.2 V, as the specification writes them, and offset sigma over 30 fixed-seed mismatch samples at tt.

| row | limit | tt | ss | ff | sf | fs | ss_rc_high | ff_rc_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|
| offset_sigma (mV) | at most 3 | 2.02 | | | | | | | | |
| noise (nV/rtHz) | at most 50 | 32.7 | 33.2 | 32.3 | 32.8 | 32.6 | 33.2 | 32.3 | 33.2 | 32.3 |
| psrr (dB) | at least 50 | 56.3 | 56.1 | 56.5 | 56.0 | 56.2 | 55.3 | 57.4 | 57.0 | 55.6 |
| slew (V/us) | at least 3 | 3.33 | 3.29 | 3.35 | 3.49 | 3.14 | 3.24 | 3.42 | 3.39 | 3.33 |
| offset_systematic (mV) | measured | -1.00 | -0.99 | -1.04 | -0.99 | -1.13 | -0.99 | -1.04 | -0.99 | -1.04 |
| cmrr (dB) | measured | 67.6 | 64.0 | 69.7 | 84.9 | 60.6 | 64.0 | 69.7 | 64.0 | 69.7 |
| output_impedance (kOhm) | measured | 110 | 109 | 110 | 107 | 113 | 108 | 111 | 110 | 109 |
| step_gbw (MHz) | measured | 9.68 | 9.19 | 10.27 | 8.76 | 10.22 | 6.65 | 11.98 | 11.41 | 6.82 |

Every stretch row is met at every corner.

## Hand figures at tt

`linsize hand` reads the .op of the schematic at tt, 27 C and 1.2 V. Slew is set beside I5/CM, and the noise beside the lecture's white-noise formula from the .op's gm values (Two Stage Miller OTA, section Adding a series resistance).

| figure | hand | simulated |
|---|---|---|
| slew (V/us) | I5/CM = 4.63 uA / 1.166 pF = 3.97 | rising 3.55, falling 3.33 (extracted) |
| noise at 100 kHz (nV/rtHz) | lecture's 8kT/3 formula 24.6 | thermal part 31.8, flicker part 7.7, total 32.7 (schematic); 32.7 (extracted) |

Both simulated slopes lie under I5/CM, and the falling one further, because the tail loses current as the common mode of the pair falls with the step. The lecture's formula takes 2/3 for the channel noise factor, where the kit's model gives the NMOS pair 1.2 to 1.4 (doc/engine_proof.md), and leaves out flicker noise.

## Step against open-loop crossing

`linsize step-gbw` holds step.gbw_mhz against ac.gbw_mhz at tt, 27 C and 1.2 V (checks:step_gbw). For a loop K/(s (1 + s/p)) with the crossing at 1 rad/s and phase margin PM, p = tan(PM) and K = sqrt(1 + 1/p^2). The follower's closed loop is then K p/(s^2 + p s + K p), and ln 9 over its 10% to 90% rise time, divided by the crossing, is the ratio the step bench should read: 1.0 at 90 deg, 1.39 at 75 deg, 1.51 at 70 deg and 1.65 at 60 deg. Its slope near 75 deg is about 0.025 a degree, so 3 deg of difference between the loop bench's margin and the one the step sees, with the zero and third pole that the two-pole model leaves out, are held by a tolerance of 10% of the expected ratio.

In this run step.gbw_mhz is 9.678 MHz and ac.gbw_mhz 6.864 MHz, a ratio of 1.410 against 1.339 at 76.6 deg (+5.3%), so the check passes.

## Input common-mode range

`benches/ota/inrange.sp` sweeps the follower's input in DC on the schematic. The low edge is where the tail current falls to 90% of its value at vcm, the high edge where the follower's slope falls under 0.99. The slew bench steps between 0.55 and 0.75 V, inside the range at every corner at 27 C and 1.2 V.

| corner | -40 C, 1.08 V | -40 C, 1.2 V | -40 C, 1.32 V | 27 C, 1.08 V | 27 C, 1.2 V | 27 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.2 V | 85 C, 1.32 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.54 to 0.80 | 0.54 to 0.94 | 0.54 to 1.07 | 0.51 to 0.85 | 0.51 to 0.99 | 0.50 to 1.12 | 0.48 to 0.89 | 0.47 to 1.01 | 0.47 to 1.14 |
| ss | 0.56 to 0.74 | 0.56 to 0.87 | 0.56 to 1.01 | 0.53 to 0.79 | 0.53 to 0.93 | 0.52 to 1.06 | 0.50 to 0.84 | 0.50 to 0.97 | 0.49 to 1.10 |
| ff | 0.53 to 0.86 | 0.52 to 1.00 | 0.52 to 1.13 | 0.49 to 0.90 | 0.48 to 1.03 | 0.48 to 1.15 | 0.45 to 0.91 | 0.45 to 1.03 | 0.45 to 1.15 |
| sf | 0.52 to 0.63 | 0.52 to 0.76 | 0.52 to 0.90 | 0.48 to 0.69 | 0.48 to 0.82 | 0.48 to 0.96 | 0.45 to 0.74 | 0.45 to 0.87 | 0.45 to 1.01 |
| fs | 0.57 to 0.93 | 0.56 to 1.06 | 0.56 to 1.18 | 0.53 to 0.93 | 0.53 to 1.06 | 0.53 to 1.18 | 0.50 to 0.92 | 0.50 to 1.04 | 0.50 to 1.16 |
| ss_rc_high | 0.56 to 0.74 | 0.56 to 0.87 | 0.56 to 1.01 | 0.53 to 0.79 | 0.53 to 0.93 | 0.52 to 1.06 | 0.50 to 0.84 | 0.50 to 0.97 | 0.49 to 1.10 |
| ff_rc_low | 0.53 to 0.86 | 0.52 to 1.00 | 0.52 to 1.13 | 0.49 to 0.90 | 0.48 to 1.03 | 0.48 to 1.15 | 0.45 to 0.91 | 0.45 to 1.03 | 0.45 to 1.15 |
| ss_rc_low | 0.56 to 0.74 | 0.56 to 0.87 | 0.56 to 1.01 | 0.53 to 0.79 | 0.53 to 0.93 | 0.52 to 1.06 | 0.50 to 0.84 | 0.50 to 0.97 | 0.49 to 1.10 |
| ff_rc_high | 0.53 to 0.86 | 0.52 to 1.00 | 0.52 to 1.13 | 0.49 to 0.90 | 0.48 to 1.03 | 0.48 to 1.15 | 0.45 to 0.91 | 0.45 to 1.03 | 0.45 to 1.15 |

Where the range does not hold 0.55 to 0.75 V, the slew step leaves it. That happens only off the stretch rows' own conditions, and at sf, -40 C, 1.08 V it is where slew and psrr miss below.

## Stretch rows over the binding rows' temperatures and supplies

Outside CI, every stretch and measured bench also ran at the seven locked corners and the two crossings, at -40, 27 and 85 C and 1.08, 1.2 and 1.32 V (`--samples 0`, so offset sigma is left out). The stretch rows gate nothing there; the table gives each row's worst and best and where.

| row | limit | worst | where | best | points that miss |
|---|---|---|---|---|---|
| noise (nV/rtHz) | at most 50 | 38.9 | ss_rc_high, 85 C, 1.2 V | 26.2 | 0 of 81 |
| psrr (dB) | at least 50 | 45.3 | sf, -40 C, 1.08 V | 58.2 | 1 of 81 |
| slew (V/us) | at least 3 | 2.93 | sf, -40 C, 1.08 V | 3.64 | 2 of 81 |
| offset_systematic (mV) | measured | -1.50 | fs, 85 C, 1.08 V | -0.90 | no limit |
| cmrr (dB) | measured | 49.6 | sf, -40 C, 1.08 V | 84.9 | no limit |
| output_impedance (kOhm) | measured | 88 | sf, -40 C, 1.08 V | 133 | no limit |
| step_gbw (MHz) | measured | 6.30 | ss_rc_high, 85 C, 1.32 V | 13.29 | no limit |

psrr misses at: sf, -40 C, 1.08 V (45.272 dB).

slew misses at: sf, -40 C, 1.08 V (2.932 V/us); fs, 85 C, 1.08 V (2.998 V/us).

## Planted faults

Each patch in `tests/faults/` was applied to a copy and simulated at all 81 points on the schematic before its `[[fault]]` entry was written (commit 28cc803, `signoff sim --schematic` of ac, loop, op and swing on a netlist written from the patched sizing). The table gives the worst of each binding row. tail_open changes only the layout, and lvs catches it.

| build | gain (dB) | GBW (MHz) | phase margin (deg) | supply current (uA) | swing (V) | caught by |
|---|---|---|---|---|---|---|
| clean | 61.77 | 6.07 | 66.4 | 40.5 | 0.917 |  |
| cm_third | 61.77 | 10.84 | 22.3 | 40.5 | 0.917 | spec:phase_margin |
| rz_shorted | 61.77 | 5.26 | 45.7 | 40.5 | 0.917 | spec:phase_margin |
| stage2_half | 61.85 | 5.30 | 51.4 | 25.1 | 0.903 | spec:phase_margin |

cm_third and rz_shorted move phase margin most. stage2_half moves supply current most (-15 uA, which passes its max row) and takes phase margin under its limit; gain barely moves, because M7 sets the stage current. In the sign-off run each of the four faults failed the check it names.
