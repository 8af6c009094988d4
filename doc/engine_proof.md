# Engine proof

Written by `linsize proof --seed 1 --count 10 --draws 60` (commit bcc7871, clean tree, 2026-12-25). Edit the generator, `src/linsize/proof.py`, not this file.

The equation engine takes the small-signal parameters of every device from ngspice's .op and returns the figures of the lecture's analysis (Two Stage Miller OTA, sections Two Stage Miller OTA and Adding a series resistance). Ten sizings were drawn with seed 1 from the sizing space of the proof, at tt, 27 C and 1.2 V in the open-loop bench whose RC loop holds the bias. A draw was kept only with every device at least max(VDSAT, 4 kT/q) inside saturation; 2 draws were set aside before the tenth was kept.

## Figures and tolerances

The tolerances were set before the first run and are never widened after one. Phase margin with p3 was added after a trial run on three draws put the lecture's third pole near the crossing, and it takes the phase margin's tolerance.

| figure | engine | ngspice | tolerance |
|---|---|---|---|
| gain | gm2 gm8/((go2 + go4)(go8 + go7)) | \|A\| at 1 Hz | 1 dB |
| GBW | gm1/(2 pi CM) | \|A\| f at the geometric mean of the -3 dB frequency and the crossing | 15% |
| unity-gain frequency | \|A\| = 1 with the two-pole denominator (C1 CL/CM term included) and the zero | .ac crossing | 15% |
| phase margin | 180 deg less the arctangents of p1, p2 and the zero | 180 deg plus the .ac phase at the crossing | 3 deg |
| phase margin with p3 | the same, less the arctangent of the lecture's p3 = 1/(2 pi RZ C1) | the same | 3 deg |
| zero | 1/(2 pi CM (1/gm8 - RZ)), negative in the left half-plane | the real .pz zero nearest it on a log scale, sign kept | 25% |
| thermal noise | 8kT/3 gm of every device but the tail, M6 through its mirror into M7, the second stage through its transconductance | channel, gate, body and resistor thermal parts of .noise | 25% |
| flicker noise | each device's drain-current flicker density, from a one-finger .noise at its own operating point, referred the same way | flicker parts of .noise | 25% |

CM and RZ are the values ngspice's .op gives for the capacitor and the resistor's body and head. Noise figures are input-referred densities, and ngspice's parts are divided by the gain that .noise reports.

## Sizings

Each device row gives fingers (per device, in the row's order) by finger width and length in um. Headroom is the least VDS - max(VDSAT, 4 kT/q) over every finger, with its device. gamma is the channel thermal density of one finger from ngspice over 4 kT gm, against 2/3 in the lecture.

| sizing | draw | devices | headroom | gamma M1 | gamma M3 | gamma M8 | notes |
|---|---|---|---|---|---|---|---|
| s01 | 0 | pair 4/4 x 5.15/1.95, load 4/4 x 1.75/0.95, sink 6/4/12 x 5.5/1.85, driver 11 x 3.1/1.75, CM 15.5x15.5, RZ l=16 | 10 mV (M5) | 1.43 | 0.81 | 0.85 | pz: iteration limit reached in ngspice |
| s02 | 1 | pair 6/6 x 5.2/1.3, load 4/4 x 3.45/1, sink 1/2/15 x 3.8/2.6, driver 26 x 2.5/0.95, CM 13.5x13.5, RZ l=17 | 59 mV (M5) | 1.22 | 0.62 | 0.82 | pz: iteration limit reached in ngspice |
| s03 | 2 | pair 8/8 x 3.5/0.9, load 2/2 x 1.05/1.65, sink 3/3/22 x 2.25/1.55, driver 13 x 4/1.25, CM 13.5x13.5, RZ l=30 | 43 mV (M5) | 1.25 | 0.87 | 0.85 | pz: iteration limit reached in ngspice |
| s04 | 3 | pair 6/6 x 5.65/0.9, load 6/6 x 3.2/0.7, sink 2/2/9 x 3.3/2.95, driver 21 x 3.7/1.25, CM 16x16, RZ l=8.5 | 28 mV (M5) | 1.23 | 0.60 | 0.80 | pz: iteration limit reached in ngspice |
| s05 | 4 | pair 4/4 x 4.9/1.9, load 5/5 x 2.3/0.55, sink 4/3/14 x 4.9/2.05, driver 23 x 5.5/1.2, CM 17x17, RZ l=7.5 | 12 mV (M5) | 1.40 | 0.68 | 0.76 | pz: iteration limit reached in ngspice |
| s06 | 5 | pair 4/4 x 5.05/0.9, load 5/5 x 2.05/1.8, sink 6/4/16 x 4.35/2, driver 22 x 4.7/1.25, CM 26x26, RZ l=24 | 21 mV (M5) | 1.31 | 0.84 | 0.76 | pz: iteration limit reached in ngspice |
| s07 | 8 | pair 4/4 x 4.45/1.45, load 6/6 x 3.55/1.7, sink 3/4/22 x 5.95/2.95, driver 13 x 5.6/0.7, CM 12.5x12.5, RZ l=17.5 | 34 mV (M5) | 1.30 | 0.71 | 0.76 | pz: iteration limit reached in ngspice |
| s08 | 9 | pair 4/4 x 5.45/0.5, load 6/6 x 2.45/1.5, sink 4/4/24 x 3.8/2.85, driver 22 x 5.8/1.75, CM 18.5x18.5, RZ l=27.5 | 33 mV (M5) | 1.22 | 0.78 | 0.84 | pz: iteration limit reached in ngspice |
| s09 | 10 | pair 2/2 x 5.45/0.8, load 5/5 x 3.65/1.75, sink 2/2/13 x 3.25/1.1, driver 27 x 5.1/1.75, CM 18.5x18.5, RZ l=10 | 14 mV (M5) | 1.31 | 0.75 | 0.81 | pz: iteration limit reached in ngspice |
| s10 | 11 | pair 2/2 x 4.75/0.75, load 3/3 x 2.7/1.1, sink 3/4/12 x 4/1, driver 25 x 4.55/0.9, CM 20x20, RZ l=16 | 21 mV (M5) | 1.29 | 0.74 | 0.67 | pz: iteration limit reached in ngspice |

## Results

| sizing | figure | engine | ngspice | error | verdict |
|---|---|---|---|---|---|
| s01 | gain (dB) | 65.73 | 65.65 | +0.08 dB | pass |
| s01 | GBW (MHz) | 23.7 | 21.58 | +9.8% | pass |
| s01 | unity-gain frequency (MHz) | 11.97 | 12.49 | -4.1% | pass |
| s01 | phase margin (deg) | 50.81 | 29.49 | +21.32 deg | miss |
| s01 | phase margin with p3 (deg) | 31.42 | 29.49 | +1.93 deg | pass |
| s01 | zero (MHz) | -32.73 | -32.56 | +0.5% | pass |
| s01 | thermal noise at 1 kHz (nV/rtHz) | 21.4 | 28.98 | -26.2% | miss |
| s01 | flicker noise at 1 kHz (nV/rtHz) | 98.1 | 98.31 | -0.2% | pass |
| s01 | thermal noise at 100 kHz (nV/rtHz) | 21.4 | 28.98 | -26.2% | miss |
| s01 | flicker noise at 100 kHz (nV/rtHz) | 11.54 | 11.57 | -0.3% | pass |
| s02 | gain (dB) | 64.26 | 64.16 | +0.10 dB | pass |
| s02 | GBW (MHz) | 12.63 | 12.14 | +4.1% | pass |
| s02 | unity-gain frequency (MHz) | 11.45 | 11.5 | -0.4% | pass |
| s02 | phase margin (deg) | 80.94 | 58.93 | +22.02 deg | miss |
| s02 | phase margin with p3 (deg) | 62.55 | 58.93 | +3.63 deg | miss |
| s02 | zero (MHz) | -27.47 | -27.61 | -0.5% | pass |
| s02 | thermal noise at 1 kHz (nV/rtHz) | 34.55 | 42.08 | -17.9% | pass |
| s02 | flicker noise at 1 kHz (nV/rtHz) | 89.96 | 90.06 | -0.1% | pass |
| s02 | thermal noise at 100 kHz (nV/rtHz) | 34.55 | 42.08 | -17.9% | pass |
| s02 | flicker noise at 100 kHz (nV/rtHz) | 10.85 | 10.86 | -0.1% | pass |
| s03 | gain (dB) | 64.56 | 64.49 | +0.07 dB | pass |
| s03 | GBW (MHz) | 23.82 | 21.3 | +11.9% | pass |
| s03 | unity-gain frequency (MHz) | 21.33 | 21.98 | -2.9% | pass |
| s03 | phase margin (deg) | 88.73 | 35.82 | +52.90 deg | miss |
| s03 | phase margin with p3 (deg) | 37.25 | 35.82 | +1.43 deg | pass |
| s03 | zero (MHz) | -15.24 | -15.11 | +0.9% | pass |
| s03 | thermal noise at 1 kHz (nV/rtHz) | 22.52 | 29.82 | -24.5% | pass |
| s03 | flicker noise at 1 kHz (nV/rtHz) | 79.89 | 80.03 | -0.2% | pass |
| s03 | thermal noise at 100 kHz (nV/rtHz) | 22.52 | 29.83 | -24.5% | pass |
| s03 | flicker noise at 100 kHz (nV/rtHz) | 8.658 | 8.677 | -0.2% | pass |
| s04 | gain (dB) | 63.76 | 63.6 | +0.16 dB | pass |
| s04 | GBW (MHz) | 17.08 | 16.5 | +3.5% | pass |
| s04 | unity-gain frequency (MHz) | 12.28 | 12.53 | -1.9% | pass |
| s04 | phase margin (deg) | 57.71 | 41.76 | +15.95 deg | miss |
| s04 | phase margin with p3 (deg) | 42.72 | 41.76 | +0.97 deg | pass |
| s04 | zero (MHz) | -52.53 | -50.66 | +3.7% | pass |
| s04 | thermal noise at 1 kHz (nV/rtHz) | 24.98 | 30.43 | -17.9% | pass |
| s04 | flicker noise at 1 kHz (nV/rtHz) | 93.67 | 93.75 | -0.1% | pass |
| s04 | thermal noise at 100 kHz (nV/rtHz) | 24.98 | 30.44 | -17.9% | pass |
| s04 | flicker noise at 100 kHz (nV/rtHz) | 11.16 | 11.17 | -0.1% | pass |
| s05 | gain (dB) | 60.91 | 60.71 | +0.20 dB | pass |
| s05 | GBW (MHz) | 17.38 | 16.52 | +5.2% | pass |
| s05 | unity-gain frequency (MHz) | 12.69 | 13.11 | -3.2% | pass |
| s05 | phase margin (deg) | 60.35 | 45.57 | +14.78 deg | miss |
| s05 | phase margin with p3 (deg) | 42.58 | 45.57 | -2.99 deg | pass |
| s05 | zero (MHz) | -50 | -50.02 | -0.0% | pass |
| s05 | thermal noise at 1 kHz (nV/rtHz) | 23.5 | 30.51 | -23.0% | pass |
| s05 | flicker noise at 1 kHz (nV/rtHz) | 127.8 | 128.1 | -0.2% | pass |
| s05 | thermal noise at 100 kHz (nV/rtHz) | 23.5 | 30.51 | -23.0% | pass |
| s05 | flicker noise at 100 kHz (nV/rtHz) | 15.75 | 15.79 | -0.2% | pass |
| s06 | gain (dB) | 66.75 | 66.71 | +0.04 dB | pass |
| s06 | GBW (MHz) | 9.297 | 8.664 | +7.3% | pass |
| s06 | unity-gain frequency (MHz) | 19.31 | 20.19 | -4.4% | pass |
| s06 | phase margin (deg) | 110.8 | 44.76 | +66.01 deg | miss |
| s06 | phase margin with p3 (deg) | 58.65 | 44.76 | +13.88 deg | miss |
| s06 | zero (MHz) | -5.476 | -5.431 | +0.8% | pass |
| s06 | thermal noise at 1 kHz (nV/rtHz) | 19.95 | 26.37 | -24.3% | pass |
| s06 | flicker noise at 1 kHz (nV/rtHz) | 74.96 | 75.02 | -0.1% | pass |
| s06 | thermal noise at 100 kHz (nV/rtHz) | 19.95 | 26.38 | -24.4% | pass |
| s06 | flicker noise at 100 kHz (nV/rtHz) | 6.699 | 6.706 | -0.1% | pass |
| s07 | gain (dB) | 63.29 | 63.25 | +0.05 dB | pass |
| s07 | GBW (MHz) | 20.51 | 18.85 | +8.8% | pass |
| s07 | unity-gain frequency (MHz) | 16.11 | 14.68 | +9.8% | pass |
| s07 | phase margin (deg) | 75.64 | 48.59 | +27.05 deg | miss |
| s07 | phase margin with p3 (deg) | 57.38 | 48.59 | +8.78 deg | miss |
| s07 | zero (MHz) | -31.54 | -30.83 | +2.3% | pass |
| s07 | thermal noise at 1 kHz (nV/rtHz) | 29.47 | 37.4 | -21.2% | pass |
| s07 | flicker noise at 1 kHz (nV/rtHz) | 72.62 | 72.67 | -0.1% | pass |
| s07 | thermal noise at 100 kHz (nV/rtHz) | 29.47 | 37.4 | -21.2% | pass |
| s07 | flicker noise at 100 kHz (nV/rtHz) | 7.01 | 7.015 | -0.1% | pass |
| s08 | gain (dB) | 68.36 | 68.31 | +0.05 dB | pass |
| s08 | GBW (MHz) | 12.95 | 12.17 | +6.4% | pass |
| s08 | unity-gain frequency (MHz) | 14.49 | 15.59 | -7.0% | pass |
| s08 | phase margin (deg) | 96.12 | 33.06 | +63.06 deg | miss |
| s08 | phase margin with p3 (deg) | 31.69 | 33.06 | -1.37 deg | pass |
| s08 | zero (MHz) | -8.907 | -9.357 | -4.8% | pass |
| s08 | thermal noise at 1 kHz (nV/rtHz) | 24.45 | 30.98 | -21.1% | pass |
| s08 | flicker noise at 1 kHz (nV/rtHz) | 82.48 | 82.55 | -0.1% | pass |
| s08 | thermal noise at 100 kHz (nV/rtHz) | 24.45 | 30.98 | -21.1% | pass |
| s08 | flicker noise at 100 kHz (nV/rtHz) | 7.68 | 7.69 | -0.1% | pass |
| s09 | gain (dB) | 66.33 | 66.3 | +0.03 dB | pass |
| s09 | GBW (MHz) | 11.45 | 10.62 | +7.8% | pass |
| s09 | unity-gain frequency (MHz) | 8.949 | 9.256 | -3.3% | pass |
| s09 | phase margin (deg) | 70.04 | 50.66 | +19.38 deg | miss |
| s09 | phase margin with p3 (deg) | 41.15 | 50.66 | -9.51 deg | miss |
| s09 | zero (MHz) | -27.43 | -26.93 | +1.8% | pass |
| s09 | thermal noise at 1 kHz (nV/rtHz) | 26.44 | 34.04 | -22.3% | pass |
| s09 | flicker noise at 1 kHz (nV/rtHz) | 99.46 | 99.54 | -0.1% | pass |
| s09 | thermal noise at 100 kHz (nV/rtHz) | 26.44 | 34.05 | -22.3% | pass |
| s09 | flicker noise at 100 kHz (nV/rtHz) | 8.144 | 8.151 | -0.1% | pass |
| s10 | gain (dB) | 60.6 | 60.54 | +0.06 dB | pass |
| s10 | GBW (MHz) | 7.518 | 6.856 | +9.7% | pass |
| s10 | unity-gain frequency (MHz) | 6.767 | 6.978 | -3.0% | pass |
| s10 | phase margin (deg) | 86.22 | 78.7 | +7.53 deg | miss |
| s10 | phase margin with p3 (deg) | 74.64 | 78.7 | -4.06 deg | miss |
| s10 | zero (MHz) | -15.41 | -15.19 | +1.4% | pass |
| s10 | thermal noise at 1 kHz (nV/rtHz) | 30.28 | 38.6 | -21.5% | pass |
| s10 | flicker noise at 1 kHz (nV/rtHz) | 127.3 | 127.4 | -0.1% | pass |
| s10 | thermal noise at 100 kHz (nV/rtHz) | 30.28 | 38.6 | -21.5% | pass |
| s10 | flicker noise at 100 kHz (nV/rtHz) | 12.64 | 12.65 | -0.1% | pass |

## Misses by figure

| figure | misses | largest error |
|---|---|---|
| gain | 0 of 10 | +0.20 dB |
| GBW | 0 of 10 | +11.9% |
| unity-gain frequency | 0 of 10 | +9.8% |
| phase margin | 10 of 10 | +66.01 deg |
| phase margin with p3 | 5 of 10 | +13.88 deg |
| zero | 0 of 10 | -4.8% |
| thermal noise at 1 kHz | 1 of 10 | -26.2% |
| flicker noise at 1 kHz | 0 of 10 | -0.2% |
| thermal noise at 100 kHz | 1 of 10 | -26.2% |
| flicker noise at 100 kHz | 0 of 10 | -0.3% |
