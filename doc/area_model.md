# Area model

Written by `linsize area-fit --count 8 --seed 3` (commit 0e8d56e, clean tree, 2026-12-26). Edit the generator, `src/linsize/area.py`, not this file.

The model takes the bounding box of everything the layout writer plans, with the MiM cell's metal3, and fits a scale and an offset to the boxes of layouts that Magic built from sizings drawn in the proof's sizing space with a fixed seed, each in the least-box arrangement of the writer's list. It needs no Magic run, so the optimiser can call it for every candidate. Beside it stands the summed form (gate area of every finger with the dummies, one 0.29 um strip a finger, the MiM's area, the resistor's length and a fixed part, each coefficient zero or above), fitted to the same boxes.

Model: box = 1.00254 x planned box + 2.61 um2. Summed form: gate 2.843, strips 0, mim 0.5732, resistor 29.33, fixed 0.

| layout | sizing | box (um2) | model (um2) | error | summed form (um2) | error |
|---|---|---|---|---|---|---|
| 0 | pair 6/6 x 5.45/1.3, load 5/5 x 2.25/1.15, sink 1/2/10 x 4.65/2.2 in 2 folds, driver 17 x 2.65/1.6, CM 17.56x28.81, RZ l=29 | 2397 | 2395 | -0.06% | 2275 | -5.1% |
| 1 | pair 8/8 x 5.35/0.95, load 3/3 x 3.85/0.5, sink 2/2/14 x 2.3/2.95 in 2 folds, driver 25 x 5.8/0.95, CM 7.18x27.16, RZ l=13.5 | 1528 | 1528 | -0.03% | 1688 | +10.5% |
| 2 | pair 2/2 x 1.95/1.65, load 6/6 x 2.4/0.5, sink 3/3/12 x 3/2.4 in 2 folds, driver 19 x 4.1/1.05 in 2 folds, CM 10.36x23.15, RZ l=8 | 1313 | 1313 | +0.04% | 1225 | -6.7% |
| 3 | pair 6/6 x 4.05/1.45, load 5/5 x 1.75/0.95, sink 4/3/24 x 3.95/2.5 in 2 folds, driver 13 x 3.15/1.6, CM 2x(17.08x12.83), RZ l=11 vertical | 2004 | 2002 | -0.08% | 2095 | +4.6% |
| 4 | pair 4/4 x 2.1/1.75, load 6/6 x 3.75/1.15, sink 5/4/12 x 5.85/2.55 in 2 folds, driver 25 x 3.3/1.85 in 2 folds, CM 2x(9.09x16.7), RZ l=8.5 | 2347 | 2347 | +0.00% | 2284 | -2.7% |
| 5 | pair 6/6 x 5.7/0.8, load 4/4 x 3.4/0.75, sink 2/3/10 x 2.15/2.5 in 2 folds, driver 23 x 2.7/1.65 in 2 folds, CM 9.2x29.5, RZ l=19.5 | 1677 | 1677 | -0.01% | 1640 | -2.2% |
| 6 | pair 8/8 x 3.95/0.75, load 6/6 x 3.7/1.95, sink 2/3/12 x 5.9/2.25 in 2 folds, driver 29 x 5.95/1.4 in 2 folds, CM 2x(8.9x20.1), RZ l=29.5 | 3124 | 3125 | +0.04% | 3100 | -0.8% |
| 7 | pair 6/6 x 3.7/1.05, load 5/5 x 1.15/0.6, sink 4/3/24 x 3.05/1.35 in 3 folds, driver 9 x 4.9/0.8, CM 2x(10.56x20.73), RZ l=27 vertical | 1686 | 1688 | +0.12% | 1799 | +6.7% |

Over the 8 layouts the model's largest error is +0.12% and the summed form's +10.5%.

On the committed OTA (build/ota/ota.gds) the model gives 1336 um2 against a box of 1334 um2 (+0.12%, tolerance 3%), and the summed form 1424 um2.
