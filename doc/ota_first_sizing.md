# OTA first sizing

The first sizing of the two-stage Miller OTA is `designs/ota/sizing.toml`. It runs the input pair and the second
stage in weak to moderate inversion, sets the bias from the 5 uA reference through one sink row, and compensates
with a MiM capacitor and a poly resistor that puts a left-half-plane zero a little above the unity-gain
frequency.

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
| CM | Miller capacitor | cap_mim_m3_1 | 22 x 22 | about 1.0 pF |
| RZ | nulling resistor | res_high_po_0p35 | l = 16.5 | about 16.2 kOhm |

The tail carries 5 uA and the second stage 30 uA, so the block draws about 40 uA with its reference.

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

VDS - VDSAT of the first finger of each device, from `benches/ota/headroom.sp` on the schematic
(`signoff sim signoff/ota.toml headroom --schematic --corner sf --at temp=-40 --at vdd=1.08`, and the same at fs).
The unity-gain follower sits at rest with the input at vcm.

| device | sf, -40 C, 1.08 V (mV) | fs, -40 C, 1.08 V (mV) |
|---|---|---|
| M1 | 144 | 474 |
| M2 | 96 | 416 |
| M3 | 692 | 389 |
| M4 | 739 | 447 |
| M5 | 68 | 22 |
| M6 | 439 | 496 |
| M7 | 548 | 549 |
| M8 | 377 | 350 |

Every device keeps a positive margin. The tail sink M5 at fs is the tightest, as the architecture's headroom analysis
expected: 22 mV in weak inversion, where VDSAT is about 50 mV and the current still holds within 20% of its
mirror value.

## Figures after extraction

From `signoff run signoff/ota.toml -j 2` inside `.ci/run` on a clean clone of commit 8882f22, on the layout that
`make ota` draws from this sizing. Every binding row runs on the extracted netlist with R and C, at 81 points.
DRC (Magic and KLayout), LVS and extraction passed, and the verdict was SIGNOFF PASS.

| row | limit | worst after extraction | where | on the schematic |
|---|---|---|---|---|
| dc_gain | at least 60 dB | 62.03 dB | sf, -40 C, 1.08 V | 62.13 dB |
| gbw | at least 5 MHz | 7.47 MHz | fs, 85 C, 1.08 V | 8.14 MHz |
| phase_margin | at least 55 deg | 65.9 deg | ff_rc_low, 85 C, 1.2 V | 65.6 deg |
| supply_current | at most 80 uA | 40.7 uA | sf, 85 C, 1.32 V | 40.7 uA |
| output_swing | at least 0.6 V | 0.940 V | sf, 85 C, 1.08 V | 0.942 V |
| area | at most 5,000 um2 | 1,811 um2 | bounding box, 80.4 x 22.5 um | |

Extraction added 315 fF of wiring capacitance. It lowered the worst unity-gain frequency by 8% and moved the worst
phase margin by less than 1 deg.

The stretch rows (offset sigma, noise, psrr, slew) and the measured rows have no benches yet and stand in
`signoff/pending`.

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
