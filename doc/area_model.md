# Area model

Written by `linsize area-fit --count 8 --seed 3` (commit 3abcdab, clean tree, 2026-12-26). Edit the generator, `src/linsize/area.py`, not this file.

The model takes the bounding box of everything the layout writer plans, with the MiM cell's metal3, and fits a scale and an offset to the boxes of layouts that Magic built from sizings drawn in the proof's sizing space with a fixed seed, each MiM redrawn at a side ratio between 1/3 and 3 with the same area. It needs no Magic run, so the optimiser can call it for every candidate. Beside it stands the summed form (gate area of every finger with the dummies, one 0.29 um strip a finger, the MiM's area, the resistor's length and a fixed part, each coefficient zero or above), fitted to the same boxes.

Model: box = 1.00528 x planned box + 0.25 um2. Summed form: gate 1.39, strips 1.058, mim 2.235, resistor 34.55, fixed 0.

| layout | sizing | box (um2) | model (um2) | error | summed form (um2) | error |
|---|---|---|---|---|---|---|
| 0 | pair 2/2 x 3.1/1.15, load 2/2 x 3/1.4, sink 2/3/22 x 2.65/2.5, driver 20 x 5.05/1.95, CM 27x19.5, RZ l=12.5 | 2355 | 2353 | -0.07% | 2323 | -1.4% |
| 1 | pair 6/6 x 1.35/2, load 5/5 x 3.85/0.95, sink 3/4/32 x 2.55/1.6, driver 8 x 2.15/1.85, CM 21x22, RZ l=20 | 2334 | 2334 | -0.02% | 2192 | -6.1% |
| 2 | pair 2/2 x 3.6/1.05, load 5/5 x 1.75/0.6, sink 2/3/12 x 4.45/2.35, driver 25 x 4.1/1.9, CM 29x21.5, RZ l=11 | 2328 | 2327 | -0.03% | 2477 | +6.4% |
| 3 | pair 2/2 x 4.3/0.8, load 3/3 x 2.15/1.75, sink 4/3/14 x 5.4/2.3, driver 26 x 2/1.55, CM 14x16, RZ l=26 | 1925 | 1924 | -0.03% | 2068 | +7.4% |
| 4 | pair 8/8 x 3.95/1.8, load 5/5 x 3/1.1, sink 3/2/10 x 5.65/1.95, driver 10 x 3.55/0.7, CM 12x19, RZ l=23 | 2005 | 2005 | -0.00% | 1937 | -3.4% |
| 5 | pair 6/6 x 3/1.1, load 6/6 x 1.35/1.45, sink 2/2/12 x 5.75/1.4, driver 22 x 5.2/0.75, CM 16.5x9.5, RZ l=24 | 1737 | 1738 | +0.02% | 1713 | -1.4% |
| 6 | pair 4/4 x 2.25/1.8, load 4/4 x 2.75/0.75, sink 6/4/22 x 5.55/2.95, driver 13 x 5.9/1.45, CM 30x22.5, RZ l=20.5 | 3434 | 3434 | +0.01% | 3367 | -1.9% |
| 7 | pair 6/6 x 3.7/1.05, load 5/5 x 1.15/0.6, sink 4/3/24 x 3.05/1.35, driver 9 x 4.9/0.8, CM 14x30, RZ l=27 | 2236 | 2239 | +0.13% | 2288 | +2.3% |

Over the 8 layouts the model's largest error is +0.13% and the summed form's +7.4%.

On the committed OTA (build/ota/ota.gds) the model gives 1454 um2 against a box of 1453 um2 (+0.01%, tolerance 3%), and the summed form 1614 um2.
