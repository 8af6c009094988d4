"""Writes doc/ota_mismatch.md from a 500-sample run of the offset bench (make mc).

    signoff sim signoff/ota.toml offset --samples 500 --out build/mc
    python3 doc/mismatch_report.py build/mc COMMIT
"""

import csv
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMIT_MV = 3.0


def main():
    folder = Path(sys.argv[1])
    commit = sys.argv[2] if len(sys.argv) > 2 else "the work tree"
    samples = []
    for log in sorted((folder / "spec/offset").glob("*_sample_*/run.log")):
        found = re.findall(r"(?m)^offset_mv\s*=\s*(\S+)", log.read_text())
        if len(found) != 1:
            sys.exit(f"{log}: {len(found)} offset values, not one")
        samples.append(float(found[0]))
    figures = {}
    with (folder / "spec/values.csv").open(newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry["where"].split(",")[0] == "tt":
                figures[entry["row"]] = (float(entry["value"]), entry["where"], entry["netlist"])
    if "offset_sigma" not in figures or "offset_systematic" not in figures or not samples:
        sys.exit(f"{folder}: no offset rows at tt or no samples")
    sigma, where, netlist = figures["offset_sigma"]
    count = int(re.search(r"sigma of (\d+) samples", where)[1])
    if count != len(samples) or not math.isclose(statistics.stdev(samples), sigma, rel_tol=1e-6):
        sys.exit(f"{folder}: {len(samples)} sample logs give sigma {statistics.stdev(samples):.6g} mV against "
                 f"{sigma:.6g} mV from {count} samples in values.csv")
    verdict = "meets" if sigma <= LIMIT_MV else "misses"
    text = f"""# OTA offset over 500 mismatch samples

Written by `python3 doc/mismatch_report.py` after `make mc`, which ran `signoff sim signoff/ota.toml offset
--samples 500 --out build/mc` on commit {commit}. The bench is the unity-gain follower at rest at tt, 27 C and
1.2 V, on the {'extracted' if netlist == 'layout' else netlist} netlist, with the kit's mismatch and fixed seeds.

| figure | value |
|---|---|
| samples | {len(samples)} |
| sigma | {sigma:.3f} mV |
| mean | {statistics.mean(samples):.3f} mV |
| least, greatest | {min(samples):.2f} mV, {max(samples):.2f} mV |
| systematic, without mismatch | {figures['offset_systematic'][0]:.3f} mV |

The sigma {verdict} the {LIMIT_MV:g} mV of the offset_sigma row. It was taken again from the {len(samples)} sample logs
and agrees with signoff's figure.
"""
    (ROOT / "doc/ota_mismatch.md").write_text(text)
    print(f"offset sigma over {len(samples)} samples: {sigma:.3f} mV ({verdict} {LIMIT_MV:g} mV)")


if __name__ == "__main__":
    main()
