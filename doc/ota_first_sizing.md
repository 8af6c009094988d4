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
- A pair of 8 fingers at L = 2 um cost 10 deg of phase margin against 4 fingers at L = 1 um, so the pair stays
  at L = 1 um. Six fingers a side give the tail sink 22 mV of headroom at fs, -40 C, against 11 mV with four, for
  0.5 dB of gain.
- CM was raised from 0.4 pF to about 1 pF, trading unity-gain frequency (still above 8 MHz) for phase margin.
- RZ was scanned from 14 to 24 um with the two passive crossings in the corner set. Phase margin peaks near
  17 um and falls off a cliff above it (60 deg at 18 um, 47 deg at 24 um), where the zero drops below the
  unity-gain frequency at ss with high passives. We took 16.5 um, on the safe side of the peak.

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

Every device keeps a positive margin. The tail sink M5 at fs is the tightest, as the plan's headroom analysis
expected: 22 mV in weak inversion, where VDSAT is about 50 mV and the current still holds within 20% of its
mirror value.
