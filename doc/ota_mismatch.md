# OTA offset over 500 mismatch samples

Written by `python3 doc/mismatch_report.py` after `make mc`, which ran `signoff sim signoff/ota.toml offset
--samples 500 --out build/mc` on commit 52b4363. The bench is the unity-gain follower at rest at tt, 27 C and
1.2 V, on the extracted netlist, with the kit's mismatch and fixed seeds.

| figure | value |
|---|---|
| samples | 500 |
| sigma | 2.218 mV |
| mean | -0.939 mV |
| least, greatest | -8.42 mV, 6.62 mV |
| systematic, without mismatch | -1.003 mV |

The sigma meets the 3 mV of the offset_sigma row. It was taken again from the 500 sample logs
and agrees with signoff's figure.
