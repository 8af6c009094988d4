"""Picks the layout writer's list of arrangements greedily from the full product of its choices.

    python3 doc/arrangement_list.py

The sizings are the committed one, that of commit e5477f7, the one that a fresh `make` wrote at commit 36092fd
(tests/cases/sizing_fresh_make.toml), and 24 drawn from the space with seed 11. Each step adds the entry that most cuts the mean excess of the list's least planned box over the product's,
with the excess of a sizing that no entry of the list can draw held at 300%. Sizings that no entry of the product can
draw are left out.
"""

import itertools
import math
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from linsize import sizing, space  # noqa: E402
from linsize.layout import ota  # noqa: E402

CHOICES = list(itertools.product((1, 2), (1, 2, 3, 4), (1, 2), (1, 2, 3), ("nwell", "pair", "all"),
                                 ("horizontal", "vertical")))
CAP = 3.0


def sizing_at(commit):
    text = subprocess.run(["git", "show", f"{commit}:designs/ota/sizing.toml"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout
    with tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False) as handle:
        handle.write(text)
    try:
        return sizing.load(handle.name)
    finally:
        Path(handle.name).unlink()


def entry(choice):
    pair, sink, driver, cells, beside, orientation = choice
    return {"pair": pair, "load": 1, "sink": sink, "driver": driver}, cells, beside, orientation


def boxes(design):
    out = {}
    for choice in CHOICES:
        shaped = ota.arranged(design, entry(choice))
        out[choice] = ota.planned_box(shaped) if shaped else math.inf
    return out


def main(before="e5477f7", fresh=ROOT / "tests/cases/sizing_fresh_make.toml", steps=12):
    template = sizing.load(ROOT / "designs/ota/sizing.toml")
    drawn = space.of_template(template)
    generator = np.random.default_rng(11)
    designs = [template, sizing_at(before), sizing.load(fresh)] + [drawn.draw(template, generator) for _ in range(24)]
    table = [boxes(design) for design in designs]
    table = [row for row in table if math.isfinite(min(row.values()))]
    least = [min(row.values()) for row in table]

    def excess(chosen, row, best):
        return min(min(row[choice] for choice in chosen) / best - 1, CAP)

    chosen = []
    for step in range(steps):
        pick = min((choice for choice in CHOICES if choice not in chosen),
                   key=lambda choice: sum(excess(chosen + [choice], row, best) for row, best in zip(table, least)))
        chosen.append(pick)
        excesses = [excess(chosen, row, best) for row, best in zip(table, least)]
        print(f"{step + 1:2d} {pick}  mean {100 * np.mean(excesses):.2f}%  worst {100 * max(excesses):.1f}%")
    print(f"{len(table)} of {len(designs)} sizings drawn by some entry")


if __name__ == "__main__":
    main()
