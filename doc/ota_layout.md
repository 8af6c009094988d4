# OTA layout

Written by `python3 doc/layout_report.py 8a024b2`, which builds and checks every layout below itself under build/layout_report.

## Floorplan

Each row can be folded into stacked sub-rows, each with its own end dummies. The NMOS sub-rows stand in one P+ tap ring, the sink's at the bottom and the input pair's above them. The ring steps in or out between sub-rows, so that each part is as long as its own sub-row. RZ is drawn horizontal, running on from the top pair sub-row at the height of its feed track, or vertical beside the NMOS sub-rows with its first terminal (r0) at the top. The PMOS sub-rows stand in an n-well above with its N+ tap ring, and the mirror load sits beside the driver's first sub-row.

The MiM is a column of equal cells over field. The column stands beside the bands that the sizing names and above the rest, so no edge of nwell, diff, tap, poly, li1 or met1 runs under a plate (SkyWater's capm.10). The bottom plates (out) are merged across the gaps between cells and strapped in metal3 up the column's left edge to the tracks of M7 and M8. The top plates (nz) are joined by a metal4 spine and fed in metal4 from RZ's far head.

The arrangement is the sub-row count of each row, the MiM's cell count, the bands it stands beside and RZ's orientation. `linsize arrange` draws the sizing in each arrangement of the writer's fixed list, keeps the one whose planned box is least and writes it into the sizing file.

## Figures

We compare the writer of commit 43eb8e4 (before) with this tree's (after) on three sizings. The sizings before carry no arrangement. The committed sizing before is the file of commit 43eb8e4, which holds the same devices. The other two are arranged by `linsize arrange --output` for the layouts after. Utilisation is the union of the device cells' boxes over the bounding box (doc/utilisation.py). The capm.10 columns give the own check `checks:capm`, as a pass or the count of edges under the plates. The kit deck is `libs.tech/klayout/drc/sky130A.lydrc` with its front-end rules on, as `make feol` runs it, and we list every rule that it flags with its count.

| sizing | box before | box after | utilisation before | utilisation after | capm.10 before | capm.10 after | kit deck before | kit deck after | arrangement after |
|---|---|---|---|---|---|---|---|---|---|
| committed (designs/ota/sizing.toml) | 61.51 x 23.63 um, 1,453 um2 | 35.21 x 37.89 um, 1,334 um2 | 53 % | 65 % | passes | passes | licon.7 (2), m3.3ab (1), m4.5ab (1) | licon.7 (2), m4.5ab (3) | sub-rows pair 1, load 1, sink 4, driver 2; 2 MiM cells of 8.07 x 18.26 um beside the n-well and pair bands; RZ vertical |
| commit e5477f7 | 91.29 x 18.18 um, 1,660 um2 | 87.89 x 18.18 um, 1,598 um2 | 51 % | 53 % | passes | passes | licon.7 (2), m4.5ab (1) | licon.7 (2), m3.3ab (1), m4.5ab (1) | sub-rows pair 1, load 1, sink 1, driver 1; 1 MiM cell of 22.22 x 11.85 um beside the n-well and pair bands; RZ horizontal |
| fresh make at 36092fd (tests/cases/sizing_fresh_make.toml) | 77.83 x 23.68 um, 1,843 um2 | 37.61 x 39.65 um, 1,491 um2 | 49 % | 69 % | passes | passes | licon.7 (2), licon.12 (1), m3.3ab (1), m4.5ab (1) | licon.7 (2), licon.12 (1), m4.5ab (3) | sub-rows pair 2, load 1, sink 4, driver 1; 2 MiM cells of 7.45 x 19.14 um beside the n-well; RZ vertical |

The design review (R19) reads the deck's flags of licon.7, m3.3ab and m4.5ab against the rules' text. It does not read licon.12.

## Pictures

The pictures show the committed sizing's two layouts, rendered by doc/render_layout.py in the kit's KLayout layer colours.

Before (the writer of commit 43eb8e4):

![OTA layout before](ota_layout_before.png)

After (commit 8a024b2):

![OTA layout after](ota_layout_after.png)
