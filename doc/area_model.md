# Area model

Written by `linsize area-fit --count 8 --seed 3` (commit 40f9eb8, clean tree, 2026-12-25). Edit the generator, `src/linsize/area.py`, not this file.

The model takes the bounding box of everything the layout writer plans, with the MiM's metal3 plate, and fits a scale and an offset to the boxes of layouts that Magic built from sizings drawn in the proof's sizing space with a fixed seed. It needs no Magic run, so the optimiser can call it for every candidate. Beside it stands the summed form (gate area of every finger with the dummies, one 0.29 um strip a finger, the MiM's area, the resistor's length and a fixed part, each coefficient zero or above), fitted to the same boxes.

Model: box = 1.00287 x planned box + 11.02 um2. Summed form: gate 0.6548, strips 8.234, mim 2.263, resistor 0, fixed 0.

| layout | sizing | box (um2) | model (um2) | error | summed form (um2) | error |
|---|---|---|---|---|---|---|
| 0 | pair 6/6 x 5.45/1.3, load 5/5 x 2.25/1.15, sink 1/2/10 x 4.65/2.2, driver 17 x 2.65/1.6, CM 22.5x22.5, RZ l=29 | 1964 | 1947 | -0.86% | 1953 | -0.6% |
| 1 | pair 8/8 x 5.35/0.95, load 3/3 x 3.85/0.5, sink 2/2/14 x 2.3/2.95, driver 25 x 5.8/0.95, CM 14x14, RZ l=13.5 | 1581 | 1585 | +0.27% | 1519 | -3.9% |
| 2 | pair 2/2 x 1.95/1.65, load 6/6 x 2.4/0.5, sink 3/3/12 x 3/2.4, driver 19 x 4.1/1.05, CM 15.5x15.5, RZ l=8 | 1086 | 1090 | +0.43% | 1191 | +9.7% |
| 3 | pair 6/6 x 4.05/1.45, load 5/5 x 1.75/0.95, sink 4/3/24 x 3.95/2.5, driver 13 x 3.15/1.6, CM 21x21, RZ l=11 | 2037 | 2051 | +0.70% | 1965 | -3.5% |
| 4 | pair 4/4 x 2.1/1.75, load 6/6 x 3.75/1.15, sink 5/4/12 x 5.85/2.55, driver 25 x 3.3/1.85, CM 17.5x17.5, RZ l=8.5 | 1780 | 1786 | +0.33% | 1814 | +1.9% |
| 5 | pair 6/6 x 5.7/0.8, load 4/4 x 3.4/0.75, sink 2/3/10 x 2.15/2.5, driver 23 x 2.7/1.65, CM 16.5x16.5, RZ l=19.5 | 1338 | 1345 | +0.52% | 1361 | +1.7% |
| 6 | pair 8/8 x 3.95/0.75, load 6/6 x 3.7/1.95, sink 2/3/12 x 5.9/2.25, driver 29 x 5.95/1.4, CM 19x19, RZ l=29.5 | 2266 | 2273 | +0.29% | 2277 | +0.5% |
| 7 | pair 6/6 x 3.7/1.05, load 5/5 x 1.15/0.6, sink 4/3/24 x 3.05/1.35, driver 9 x 4.9/0.8, CM 21x21, RZ l=27 | 1697 | 1671 | -1.50% | 1705 | +0.5% |

Over the 8 layouts the model's largest error is -1.50% and the summed form's +9.7%.

On the committed OTA (build/ota/ota.gds) the model gives 1975 um2 against a box of 1961 um2 (+0.69%, tolerance 3%), and the summed form 2704 um2.
