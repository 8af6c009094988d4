# OTA layout

Written by `python3 doc/layout_report.py 2e7679d` from the runs in its docstring. The pictures are rendered by `doc/render_layout.py` from the built GDS in the kit's KLayout layer colours.

The NMOS rows stand in one P+ tap ring: the sink row (M7, M5, M6, M7) at the bottom and the input pair above it, with RZ as one straight strip beyond the pair's end. The ring steps in or out between the two bands, so that each part is as long as its own row. The PMOS rows (the mirror load and M8) stand side by side in an n-well with its N+ ring above. The MiM stands over field beside the bands that leave room at their right ends and above the rest, wherever the box comes out least, so that no edge of nwell, diff, tap, poly, li1 or met1 runs under its plate (SkyWater's capm.10). Its bottom plate (out) is strapped in metal 3 up its left edge to the tracks of M7 and M8, and its top plate (nz) is fed in metal 4 from the far head of RZ.

## Before (commit e5477f7)

![OTA layout before](ota_layout_before.png)

## After (commit 2e7679d)

![OTA layout after](ota_layout_after.png)

## Figures

| figure | before (e5477f7) | after (2e7679d) |
|---|---|---|
| bounding box | 80.28 x 18.18 um, 1,459 um2 | 61.51 x 23.63 um, 1,453 um2 |
| area model | 1,438.2 um2 (the model of that commit) | 1,453.7 um2 |
| sink row length | 71.53 um | 56.17 um |
| pair row length | 37.25 um | 19.09 um |
| load row length | 10.73 um | 6.85 um |
| driver row length | 23.85 um | 23.07 um |
| MiM (w x l) | 15.5 x 17 um | 17 x 17.5 um |
| checks:capm (capm.10) | fails: 151 edges of nwell, diff, tap, poly, li1 and met1 under the plate | passes |
| kit deck with front-end rules, licon.7 | 2 | 2 |
| kit deck with front-end rules, capm.2b | 2 | 0 |
| kit deck with front-end rules, capm.8 | 1 | 0 |
| kit deck with front-end rules, capm.10 | 154 | 0 |
| kit deck with front-end rules, capm.11 | 1 | 0 |
| kit deck with front-end rules, m4.5ab | 1 | 1 |

The kit deck is `libs.tech/klayout/drc/sky130A.lydrc` with its front-end switch on (`make feol`). Its flags that remain are readings of its own coding, given in doc/design_review.rst (R19). It also flagged m3.3ab (1).
