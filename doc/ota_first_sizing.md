# OTA first sizing

The first sizing of the two-stage Miller OTA is `designs/ota/sizing.toml`. It runs the input pair and the second
stage in weak to moderate inversion, sets the bias from the 5 uA reference through one sink row, and compensates
with a MiM capacitor and a poly resistor that puts a left-half-plane zero above the unity-gain frequency. A review
of the signed-off first cut found four faults that the sign-off cannot see, and the sizing below carries their
repairs (section Repairs). The first cut's figures are kept beside the repaired ones.

## Devices

Every device is drawn as separate fingers of one width, in the schematic netlist and in the layout alike.

| device | role | kind | fingers x wf / l (um) | current a finger |
|---|---|---|---|---|
| M1, M2 | input pair | nfet_01v8_lvt | 6 x 4 / 1 | 0.42 uA |
| M3, M4 | mirror load | pfet_01v8_lvt | 4 x 3 / 1.5 | 0.62 uA |
| M5 | tail sink | nfet_01v8_lvt | 4 x 6 / 2 | 1.25 uA |
| M6 | bias diode | nfet_01v8_lvt | 4 x 6 / 2 | 1.25 uA |
| M7 | second-stage sink | nfet_01v8_lvt | 24 x 6 / 2 | 1.25 uA |
| M8 | second-stage driver | pfet_01v8_lvt | 24 x 4 / 1.5 | 1.25 uA |
| CM | Miller capacitor | cap_mim_m3_1 | 24 x 24 (first cut 22 x 22) | 1.17 pF |
| RZ | nulling resistor | res_high_po_0p35 | l = 11 (first cut 16.5) | 11.9 kOhm |

The tail carries 5 uA and the second stage 30 uA, so the block draws about 40 uA with its reference. CM and RZ are
the values of `kit.mim_farads` and `kit.high_po_ohms` at nominal, which agree with the .op of the kit's models
at tt and 27 C within 0.1%.

Every matched row ends in dummies on the row's own diffusion. The input pair is A B B A with two dummies a side,
the mirror load and the driver have one a side, and the sink row is M7 M5 M6 M7 (pattern CABC), so that the
tail mirror M5 and M6 sits in the middle of its diffusion.

## How it was chosen

The finger shapes come from DC sweeps of single LVT fingers at tt, sf and fs and at -40, 27 and 85 C, made by
`make sweeps` (deck `designs/ota/sweeps/fingers.sp`, table in `build/sweeps/fingers.txt`). A selection at each
shape's working current follows, at -40 and 85 C.

| finger | process | temp (C) | current | gm/ID (1/V) | gm/gds | VDSAT (mV) | VGS (mV) |
|---|---|---|---|---|---|---|---|
| pair 4 / 1 | tt | -40 | 0.5 uA | 27.1 | 43 | 40 | 501 |
| pair 4 / 1 | tt | 85 | 0.5 uA | 20.6 | 37 | 61 | 407 |
| pair 4 / 1 | fs | -40 | 0.5 uA | 27.1 | 43 | 40 | 533 |
| sink 6 / 2 | fs | -40 | 1 uA | 24.5 | 27 | 49 | 542 |
| load 3 / 1.5 | sf | -40 | 0.5 uA | 16.5 | 61 | 85 | 776 |
| load 3 / 1.5 | fs | 85 | 0.5 uA | 11.2 | 36 | 141 | 276 |
| driver 4 / 1.5 | sf | -40 | 1 uA | 15.2 | 96 | 94 | 809 |
| driver 4 / 1.5 | fs | 85 | 1 uA | 10.1 | 82 | 159 | 319 |

The sweeps show the two ends of the common-mode window. At fs and -40 C the pair needs 533 mV of VGS at 0.5 uA,
which leaves the tail sink about 70 mV at vcm = 0.6 V against a VDSAT near 50 mV. At sf and -40 C the driver
needs 809 mV of VSG, so n1 sits near 0.27 V at 1.08 V. At fs and 85 C the opposite holds: the PMOS devices are
strongly inverted at 276 to 319 mV, and the mirror load then sees a VSD of only about 0.3 V, which sets the
worst gain.

The fingers were then sized in full-bench runs on the schematic (`signoff sim signoff/ota.toml BENCH
--schematic`, all corners). The steps that mattered were these.

- With L = 1 um in the second stage and the mirror, gain fell to 55.7 dB at fs, 85 C, 1.08 V. Longer sinks
  (2 um) and a 1.5 um driver and mirror raised it above 62 dB.
- A pair of 8 fingers at L = 2 um gave 48.7 deg of phase margin at ff_rc_low, 85 C, 1.2 V, against 58.1 deg with
  4 fingers at L = 1 um, so the pair stays at L = 1 um. Six fingers a side give the tail sink 22 mV of headroom
  at fs, -40 C, against 11 mV with four, for 0.5 dB of gain.
- CM was raised from 0.4 pF to about 1 pF, trading unity-gain frequency (still above 8 MHz) for phase margin.
- With CM at 22 um and the two passive crossings in the corner set, RZ was scanned from 14 to 18 um. The worst
  phase margin over 81 points was 63.5, 64.4, 65.3 and 65.9 deg at 14, 15, 16 and 17 um, and 60.0 deg at 18 um,
  where ff_rc_high at -40 C and 1.32 V became the worst point. An earlier scan with CM at 20 um and without the
  crossings had fallen to 47 deg at 24 um. We took 16.5 um, below the fall.

## Figures on the schematic

From `signoff sim signoff/ota.toml BENCH --schematic` for op, ac, loop and swing, over the seven corners of the
specification and the two crossing corners, each at -40, 27 and 85 C and 1.08, 1.2 and 1.32 V (81 points).

| row | limit | worst on the schematic | where |
|---|---|---|---|
| dc_gain | at least 60 dB | 62.1 dB | sf, -40 C, 1.08 V |
| gbw | at least 5 MHz | 8.14 MHz | fs, 85 C, 1.08 V |
| phase_margin | at least 55 deg | 65.6 deg | ff_rc_low, 85 C, 1.2 V |
| supply_current | at most 80 uA | 40.7 uA | sf, 85 C, 1.32 V |
| output_swing | at least 0.6 V | 0.94 V | sf, 85 C, 1.08 V |

## Headroom

Headroom is VDS - max(VDSAT, 4 kT/q) of the first finger of each device. In weak inversion a device needs about
four thermal voltages beyond VDSAT to hold its current, so VDS - VDSAT > 0 alone is no criterion. We ask every
device for 20 mV of headroom at every point (`tests/test_headroom.py`). `benches/ota/headroom.sp` prints it for
the unity-gain follower at rest, with the tail and second-stage currents against their mirror values, finger for
finger with M6.

The table at all 81 points is `doc/ota_headroom.md`, written by `doc/headroom_table.py` from `signoff sim
signoff/ota.toml headroom --schematic` over the nine corners, -40, 27 and 85 C and 1.08, 1.2 and 1.32 V, on commit
71576fb. The least headroom of each device is below.

| device | least headroom (mV) | where |
|---|---|---|
| M1 | 98 | sf, -40 C, 1.08 V |
| M2 | 49 | sf, -40 C, 1.08 V |
| M3 | 142 | fs, 85 C, 1.08 V |
| M4 | 196 | fs, 85 C, 1.32 V |
| M5 | -6 | fs, -40 C, 1.08 V |
| M6 | 284 | sf, 85 C, 1.08 V |
| M7 | 476 | ff, 85 C, 1.08 V |
| M8 | 303 | fs, 85 C, 1.08 V |

The tail sink M5 is the only device under the margin. It has no headroom at six points (ss, fs, ss_rc_high and
ss_rc_low at -40 C and 1.08 V, and fs at -40 C and 1.2 and 1.32 V) and less than 20 mV at fourteen more, all at
-40 or 27 C. There the tail current falls to 0.843 of its mirror value (fs, -40 C, 1.08 V), and it stays under
0.95 at 67 of the 81 points. The second-stage sink M7 holds within 3.1% of its mirror value everywhere. Section
Repairs gives the reason and what was tried.

## Figures after extraction

From `signoff run signoff/ota.toml -j 8` on the work tree of commit 71576fb, on the layout that `make ota` draws
from this sizing. Every binding row runs on the extracted netlist with R and C, at 81 points. DRC (Magic and
KLayout), LVS and extraction passed, and the verdict was SIGNOFF PASS. The first cut's column is from `.ci/run` on
a clean clone of commit 8882f22.

| row | limit | worst after extraction | where | first cut |
|---|---|---|---|---|
| dc_gain | at least 60 dB | 61.98 dB | sf, -40 C, 1.08 V | 62.03 dB |
| gbw | at least 5 MHz | 5.68 MHz | ss_rc_high, 85 C, 1.08 V | 7.47 MHz |
| phase_margin | at least 55 deg | 66.4 deg | ff_rc_low, 85 C, 1.08 V | 65.9 deg |
| supply_current | at most 80 uA | 40.8 uA | sf, 85 C, 1.32 V | 40.7 uA |
| output_swing | at least 0.6 V | 0.914 V | fs, 85 C, 1.08 V | 0.940 V |
| area | at most 5,000 um2 | 1,961 um2 | bounding box, 80.4 x 24.4 um | 1,811 um2 |

The unity-gain frequency fell because the zero no longer lifts the crossing: with the zero above the crossing
everywhere, the crossing sits near gm1/CM. The area grew by the pair's second dummies, the metal2 track that ties
each row's dummy gates to its rail, and the larger MiM.

The stretch rows (offset sigma, noise, psrr, slew) and the measured rows are in `doc/ota_characterisation.md`,
and the 500-sample offset run in `doc/ota_mismatch.md`.

## Repairs

A review of the signed-off first cut found four faults that the sign-off cannot see. Each is repaired at its
cause, and `doc/design_review.rst` keeps them as D1 to D4 with the test or run that covers each.

**Pair dummies.** The pair's dummies had source and drain on vss, so the writer broke the diffusion between them and
the pair, and the end fingers of M1 saw 0.29 um of diffusion on one side. Both the netlist writer and the layout
writer now take the order, orientation and dummy nets of every row from `linsize.arrangement`: a dummy takes the
net of the strip it touches and has its gate on the rail, and each row is one diffusion island wherever its
devices share a net. The pair starts on M1's drain, so its three-finger units share every strip, and it has two
dummies a side. The netlist writer gives every finger the sa and sb that the layout draws, in um, and
`tests/test_checks.py` holds them to the distances read from the built GDS. With the drawn sa and sb the
follower's offset at tt, 27 C and 1.2 V is -0.36 mV on the schematic, against -0.98 mV with sa = sb = 0 and the
review's +2.41 mV with the dummies on islands of their own (`signoff sim signoff/ota.toml op --schematic --corner
tt`, which prints offset_mv, on commit 71576fb). The own checks `linsize check` (`checks:rings`,
`checks:dummies`) read the built GDS in KLayout's Python: every island with gates must lie in a hole of a closed tap
ring of its own kind, and both of its end gates must be on the island's rail.

**Nulling zero.** `kit.high_po_ohms` left out the model's narrow-width correction and read 6.7% low. It now takes the
body width from the model (`tests/test_kit.py` holds it to ngspice within 0.1% at 30 C), and gives 17.41 kOhm for
the first cut's 16.5 um. `benches/ota/zero.sp` prints gm8, RZ and CM from the .op with the loop crossing, and
`benches/ota/zero.py` turns them into fz after each run. On the first cut fz was 8.0 MHz at ff_rc_high, -40 C,
1.32 V against a schematic crossing of 15.4 MHz. The ratio fz/crossing does not depend on CM, so RZ sets it and CM
buys back phase margin. A scan on the schematic over all 81 points gave the worst figures below. Each line is
`signoff sim` of the zero and ac benches with `--schematic`, on a copy of `signoff/ota.toml` whose schematic was
written from the sizing of commit 07422aa with the line's changes.

| RZ l (um) | CM (um) | fz/crossing | phase margin (deg) | GBW (MHz) |
|---|---|---|---|---|
| 10 | 22 | 1.55 | 58.3 | 6.68 |
| 11 | 22 | 1.32 | 59.6 | 6.86 |
| 12 | 22 | 1.12 | 60.8 | 7.05 |
| 13 | 22 | 0.95 | 61.9 | 7.21 |
| 11 | 23 | 1.29 | 63.2 | 6.41 |
| 12 | 24 | 1.06 | 68.1 | 6.19 |
| 11 | 24, sink row CABC | 1.23 | 66.4 | 6.07 |

We took RZ = 11 um (11.9 kOhm) and CM = 24 um. After extraction fz stays at least 1.34 times the loop crossing
(ff_rc_high, -40 C, 1.32 V, in `doc/ota_headroom.md`) and the worst phase margin is 66.4 deg, 11.4 deg over its
limit.

**Tail headroom.** The tail mirror could not be brought within 5% by sizing. `make mirror` runs one M5 finger
against its M6 diode at fs and -40 C (`designs/ota/sweeps/mirror.sp`): I5/I6 is 0.84, 0.87, 0.90, 0.92 and 0.94
at VDS = 75, 100, 150, 200 and 300 mV with L = 2 um, and 0.87, 0.91, 0.94, 0.95 and 0.97 with L = 4 um, because
M6 sits at its VGS of about 0.55 V while M5's drain still pulls its current. At fs, -40 C and 1.08 V the pair's
VGS leaves the tail 75 mV at vcm = 0.6 V, and at sf the driver leaves n1 at 0.25 V, which holds the tail under
about 0.15 V there. The same kind of scan on the first cut's netlist without sa and sb (commit 6792d31) put the
worst ratio at 0.839, and at 0.862 with sink L = 4 um and 0.870 with ten pair fingers of 5 um. With the drawn sa
and sb (commit 07422aa) the first cut's sink order M5 M6 M7 fell to 0.815, 32 driver fingers left it there, and
drawing the row as M7 M5 M6 M7 puts the tail mirror in the middle of its diffusion and gives 0.843.
Holding 5% needs a reference whose diode sits at the tail's VDS, not another size, so the miss stays in
`signoff/pending` (`tests:tail_mirror`, `tests:headroom_m5`).

**Swing ramp.** The 100 us ramp read up to 52 mV high. On the schematic of commit 07422aa over all 81 points, the
worst swing was 0.9399 V with 100 us (sf, 85 C, 1.08 V), 0.9173 V with 1 ms and 0.9165 V with 2 ms (both fs,
85 C, 1.08 V), and halving the rate from 1 ms moved no point by more than 1.0 mV. The bench now ramps over 1 ms. The swing bench now also prints the open-loop gain from the
closed-loop slope. At the worst point after extraction it is 609 V/V at midscale and 35.7 V/V at the band edges,
where the gain of -1 has lost 5% of its midscale slope.

## Schematic against extraction at tt

The pytest case `tests/test_extracted.py` runs the follower at rest, at tt, 27 C and 1.2 V, on the schematic
netlist and on `build/extracted/ota.spice`. At commit 8882f22 the two agreed within 0.14%.

| figure | schematic | extracted | difference |
|---|---|---|---|
| supply current | 40.319 uA | 40.263 uA | -0.14% |
| n1 | 623.4 mV | 622.6 mV | -0.13% |
| tail | 141.7 mV | 141.6 mV | -0.07% |
| out | 599.0 mV | 599.0 mV | 0.00% |

## Layout

The layout writer (`linsize layout`) places the PMOS rows (mirror load, then the driver) in an n-well inside an
N+ ring on vdd, and the NMOS rows (input pair in A B B A with end dummies, the sink row below it) inside a P+ ring
on vss. RZ is one straight strip beside the pair row, on the pair's n1 track. To keep the block small, the MiM
sits on metal 3 and 4 over the right end of the driver and sink rows, and the extracted netlist carries its
coupling to the wiring beneath.
