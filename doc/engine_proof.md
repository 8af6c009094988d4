# Engine proof

Written by `linsize proof --seed 1 --count 10 --draws 60` (commit 8a72633, clean tree, 2026-12-25). Edit the generator, `src/linsize/proof.py`, not this file.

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
| s01 | 0 | pair 4/4 x 5.15/1.95, load 4/4 x 1.75/0.95, sink 6/4/12 x 5.5/1.85, driver 11 x 3.1/1.75, CM 15.5x15.5, RZ l=16 | 12 mV (M5) | 1.43 | 0.81 | 0.85 | pz: iteration limit reached in ngspice |
| s02 | 1 | pair 6/6 x 5.2/1.3, load 4/4 x 3.45/1, sink 1/2/16 x 3.8/2.6, driver 26 x 2.5/0.95, CM 13.5x13.5, RZ l=17 | 63 mV (M5) | 1.22 | 0.62 | 0.83 | pz: iteration limit reached in ngspice |
| s03 | 2 | pair 8/8 x 3.5/0.9, load 2/2 x 1.05/1.65, sink 3/3/22 x 2.25/1.55, driver 13 x 4/1.25, CM 13.5x13.5, RZ l=30 | 45 mV (M5) | 1.25 | 0.87 | 0.85 | pz: iteration limit reached in ngspice |
| s04 | 3 | pair 6/6 x 5.65/0.9, load 6/6 x 3.2/0.7, sink 2/2/10 x 3.3/2.95, driver 21 x 3.7/1.25, CM 16x16, RZ l=8.5 | 30 mV (M5) | 1.23 | 0.61 | 0.81 | pz: iteration limit reached in ngspice |
| s05 | 4 | pair 4/4 x 4.9/1.9, load 5/5 x 2.3/0.55, sink 4/3/14 x 4.9/2.05, driver 23 x 5.5/1.2, CM 17x17, RZ l=7.5 | 12 mV (M5) | 1.41 | 0.69 | 0.77 | pz: iteration limit reached in ngspice |
| s06 | 5 | pair 4/4 x 5.05/0.9, load 5/5 x 2.05/1.8, sink 6/4/16 x 4.35/2, driver 22 x 4.7/1.25, CM 26x26, RZ l=24 | 23 mV (M5) | 1.31 | 0.84 | 0.76 | pz: iteration limit reached in ngspice |
| s07 | 8 | pair 4/4 x 4.45/1.45, load 6/6 x 3.55/1.7, sink 3/4/22 x 5.95/2.95, driver 13 x 5.6/0.7, CM 12.5x12.5, RZ l=17.5 | 37 mV (M5) | 1.30 | 0.71 | 0.76 | pz: iteration limit reached in ngspice |
| s08 | 9 | pair 4/4 x 5.45/0.5, load 6/6 x 2.45/1.5, sink 4/4/24 x 3.8/2.85, driver 22 x 5.8/1.75, CM 18.5x18.5, RZ l=27.5 | 35 mV (M5) | 1.22 | 0.78 | 0.85 | pz: iteration limit reached in ngspice |
| s09 | 10 | pair 2/2 x 5.45/0.8, load 5/5 x 3.65/1.75, sink 2/2/14 x 3.25/1.1, driver 27 x 5.1/1.75, CM 18.5x18.5, RZ l=10 | 15 mV (M5) | 1.31 | 0.75 | 0.81 | pz: iteration limit reached in ngspice |
| s10 | 11 | pair 2/2 x 4.75/0.75, load 3/3 x 2.7/1.1, sink 3/4/12 x 4/1, driver 25 x 4.55/0.9, CM 20x20, RZ l=16 | 22 mV (M5) | 1.29 | 0.74 | 0.68 | pz: iteration limit reached in ngspice |

## Results

| sizing | figure | engine | ngspice | error | verdict |
|---|---|---|---|---|---|
| s01 | gain (dB) | 65.76 | 65.69 | +0.07 dB | pass |
| s01 | GBW (MHz) | 23.86 | 21.67 | +10.1% | pass |
| s01 | unity-gain frequency (MHz) | 11.96 | 12.47 | -4.1% | pass |
| s01 | phase margin (deg) | 50.64 | 29.4 | +21.23 deg | miss |
| s01 | phase margin with p3 (deg) | 31.34 | 29.4 | +1.93 deg | pass |
| s01 | zero (MHz) | -32.87 | -32.7 | +0.5% | pass |
| s01 | thermal noise at 1 kHz (nV/rtHz) | 21.35 | 28.92 | -26.2% | miss |
| s01 | flicker noise at 1 kHz (nV/rtHz) | 98.17 | 98.27 | -0.1% | pass |
| s01 | thermal noise at 100 kHz (nV/rtHz) | 21.35 | 28.93 | -26.2% | miss |
| s01 | flicker noise at 100 kHz (nV/rtHz) | 11.56 | 11.57 | -0.1% | pass |
| s02 | gain (dB) | 64.16 | 64.06 | +0.10 dB | pass |
| s02 | GBW (MHz) | 12.37 | 11.92 | +3.8% | pass |
| s02 | unity-gain frequency (MHz) | 11.45 | 11.19 | +2.3% | pass |
| s02 | phase margin (deg) | 82.64 | 59.22 | +23.42 deg | miss |
| s02 | phase margin with p3 (deg) | 63.92 | 59.22 | +4.71 deg | miss |
| s02 | zero (MHz) | -27.19 | -27.18 | +0.0% | pass |
| s02 | thermal noise at 1 kHz (nV/rtHz) | 34.89 | 42.47 | -17.8% | pass |
| s02 | flicker noise at 1 kHz (nV/rtHz) | 90.52 | 90.36 | +0.2% | pass |
| s02 | thermal noise at 100 kHz (nV/rtHz) | 34.89 | 42.47 | -17.9% | pass |
| s02 | flicker noise at 100 kHz (nV/rtHz) | 10.95 | 10.91 | +0.3% | pass |
| s03 | gain (dB) | 64.54 | 64.47 | +0.07 dB | pass |
| s03 | GBW (MHz) | 23.86 | 21.35 | +11.8% | pass |
| s03 | unity-gain frequency (MHz) | 21.76 | 22.23 | -2.1% | pass |
| s03 | phase margin (deg) | 89.43 | 35.92 | +53.51 deg | miss |
| s03 | phase margin with p3 (deg) | 37.19 | 35.92 | +1.27 deg | pass |
| s03 | zero (MHz) | -15.2 | -15.07 | +0.9% | pass |
| s03 | thermal noise at 1 kHz (nV/rtHz) | 22.5 | 29.8 | -24.5% | pass |
| s03 | flicker noise at 1 kHz (nV/rtHz) | 79.65 | 80.12 | -0.6% | pass |
| s03 | thermal noise at 100 kHz (nV/rtHz) | 22.5 | 29.81 | -24.5% | pass |
| s03 | flicker noise at 100 kHz (nV/rtHz) | 8.659 | 8.69 | -0.4% | pass |
| s04 | gain (dB) | 63.69 | 63.53 | +0.17 dB | pass |
| s04 | GBW (MHz) | 17.08 | 16.59 | +3.0% | pass |
| s04 | unity-gain frequency (MHz) | 12.63 | 12.76 | -1.0% | pass |
| s04 | phase margin (deg) | 59.66 | 42.03 | +17.63 deg | miss |
| s04 | phase margin with p3 (deg) | 43.97 | 42.03 | +1.93 deg | pass |
| s04 | zero (MHz) | -50.23 | -48.31 | +4.0% | pass |
| s04 | thermal noise at 1 kHz (nV/rtHz) | 24.95 | 30.41 | -17.9% | pass |
| s04 | flicker noise at 1 kHz (nV/rtHz) | 94.46 | 93.88 | +0.6% | pass |
| s04 | thermal noise at 100 kHz (nV/rtHz) | 24.95 | 30.41 | -17.9% | pass |
| s04 | flicker noise at 100 kHz (nV/rtHz) | 11.29 | 11.19 | +0.9% | pass |
| s05 | gain (dB) | 61 | 60.8 | +0.20 dB | pass |
| s05 | GBW (MHz) | 18.02 | 17.13 | +5.2% | pass |
| s05 | unity-gain frequency (MHz) | 13.12 | 13.5 | -2.9% | pass |
| s05 | phase margin (deg) | 60.6 | 45.19 | +15.40 deg | miss |
| s05 | phase margin with p3 (deg) | 42.22 | 45.19 | -2.98 deg | pass |
| s05 | zero (MHz) | -49.42 | -49.7 | -0.6% | pass |
| s05 | thermal noise at 1 kHz (nV/rtHz) | 23.07 | 30.05 | -23.2% | pass |
| s05 | flicker noise at 1 kHz (nV/rtHz) | 128.3 | 127.8 | +0.4% | pass |
| s05 | thermal noise at 100 kHz (nV/rtHz) | 23.07 | 30.05 | -23.2% | pass |
| s05 | flicker noise at 100 kHz (nV/rtHz) | 15.82 | 15.74 | +0.5% | pass |
| s06 | gain (dB) | 66.75 | 66.71 | +0.04 dB | pass |
| s06 | GBW (MHz) | 9.316 | 8.676 | +7.4% | pass |
| s06 | unity-gain frequency (MHz) | 19.24 | 20.02 | -3.9% | pass |
| s06 | phase margin (deg) | 110.7 | 45.38 | +65.32 deg | miss |
| s06 | phase margin with p3 (deg) | 58.78 | 45.38 | +13.40 deg | miss |
| s06 | zero (MHz) | -5.481 | -5.437 | +0.8% | pass |
| s06 | thermal noise at 1 kHz (nV/rtHz) | 19.94 | 26.37 | -24.4% | pass |
| s06 | flicker noise at 1 kHz (nV/rtHz) | 74.89 | 75.11 | -0.3% | pass |
| s06 | thermal noise at 100 kHz (nV/rtHz) | 19.95 | 26.37 | -24.4% | pass |
| s06 | flicker noise at 100 kHz (nV/rtHz) | 6.715 | 6.721 | -0.1% | pass |
| s07 | gain (dB) | 63.26 | 63.21 | +0.05 dB | pass |
| s07 | GBW (MHz) | 19.95 | 18.35 | +8.8% | pass |
| s07 | unity-gain frequency (MHz) | 15.74 | 14.22 | +10.7% | pass |
| s07 | phase margin (deg) | 75.64 | 49.3 | +26.35 deg | miss |
| s07 | phase margin with p3 (deg) | 57.82 | 49.3 | +8.52 deg | miss |
| s07 | zero (MHz) | -31.56 | -30.92 | +2.1% | pass |
| s07 | thermal noise at 1 kHz (nV/rtHz) | 29.9 | 37.87 | -21.0% | pass |
| s07 | flicker noise at 1 kHz (nV/rtHz) | 72.79 | 72.78 | +0.0% | pass |
| s07 | thermal noise at 100 kHz (nV/rtHz) | 29.9 | 37.88 | -21.0% | pass |
| s07 | flicker noise at 100 kHz (nV/rtHz) | 7.072 | 7.05 | +0.3% | pass |
| s08 | gain (dB) | 68.35 | 68.3 | +0.05 dB | pass |
| s08 | GBW (MHz) | 12.97 | 12.19 | +6.4% | pass |
| s08 | unity-gain frequency (MHz) | 14.53 | 15.55 | -6.6% | pass |
| s08 | phase margin (deg) | 96.15 | 33.52 | +62.63 deg | miss |
| s08 | phase margin with p3 (deg) | 31.73 | 33.52 | -1.78 deg | pass |
| s08 | zero (MHz) | -8.908 | -9.356 | -4.8% | pass |
| s08 | thermal noise at 1 kHz (nV/rtHz) | 24.44 | 30.96 | -21.1% | pass |
| s08 | flicker noise at 1 kHz (nV/rtHz) | 82.39 | 82.65 | -0.3% | pass |
| s08 | thermal noise at 100 kHz (nV/rtHz) | 24.44 | 30.96 | -21.1% | pass |
| s08 | flicker noise at 100 kHz (nV/rtHz) | 7.707 | 7.704 | +0.0% | pass |
| s09 | gain (dB) | 66.21 | 66.17 | +0.03 dB | pass |
| s09 | GBW (MHz) | 11.46 | 10.63 | +7.8% | pass |
| s09 | unity-gain frequency (MHz) | 9.07 | 9.242 | -1.9% | pass |
| s09 | phase margin (deg) | 71.2 | 50.68 | +20.51 deg | miss |
| s09 | phase margin with p3 (deg) | 41.65 | 50.68 | -9.03 deg | miss |
| s09 | zero (MHz) | -27.04 | -27.1 | -0.2% | pass |
| s09 | thermal noise at 1 kHz (nV/rtHz) | 26.42 | 34.02 | -22.4% | pass |
| s09 | flicker noise at 1 kHz (nV/rtHz) | 99.63 | 99.63 | -0.0% | pass |
| s09 | thermal noise at 100 kHz (nV/rtHz) | 26.42 | 34.03 | -22.4% | pass |
| s09 | flicker noise at 100 kHz (nV/rtHz) | 8.174 | 8.165 | +0.1% | pass |
| s10 | gain (dB) | 60.67 | 60.61 | +0.06 dB | pass |
| s10 | GBW (MHz) | 7.391 | 6.754 | +9.4% | pass |
| s10 | unity-gain frequency (MHz) | 6.732 | 6.891 | -2.3% | pass |
| s10 | phase margin (deg) | 87.3 | 78.5 | +8.80 deg | miss |
| s10 | phase margin with p3 (deg) | 75.71 | 78.5 | -2.79 deg | pass |
| s10 | zero (MHz) | -15.22 | -15.04 | +1.2% | pass |
| s10 | thermal noise at 1 kHz (nV/rtHz) | 30.54 | 38.9 | -21.5% | pass |
| s10 | flicker noise at 1 kHz (nV/rtHz) | 127.6 | 127.6 | -0.0% | pass |
| s10 | thermal noise at 100 kHz (nV/rtHz) | 30.54 | 38.9 | -21.5% | pass |
| s10 | flicker noise at 100 kHz (nV/rtHz) | 12.72 | 12.71 | +0.1% | pass |

## Misses by figure

| figure | misses | largest error |
|---|---|---|
| gain | 0 of 10 | +0.20 dB |
| GBW | 0 of 10 | +11.8% |
| unity-gain frequency | 0 of 10 | +10.7% |
| phase margin | 10 of 10 | +65.32 deg |
| phase margin with p3 | 4 of 10 | +13.40 deg |
| zero | 0 of 10 | -4.8% |
| thermal noise at 1 kHz | 1 of 10 | -26.2% |
| flicker noise at 1 kHz | 0 of 10 | +0.6% |
| thermal noise at 100 kHz | 1 of 10 | -26.2% |
| flicker noise at 100 kHz | 0 of 10 | +0.9% |
