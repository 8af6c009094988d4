"""Counts the items of each rule in a KLayout DRC report, for doc/ota_layout.md.

Usage: feol_counts.py REPORT
"""

import sys
from pathlib import Path

import klayout.rdb as rdb


def counts(report):
    report = Path(report)
    if not report.is_file():
        raise SystemExit(f"{report}: no report")
    database = rdb.ReportDatabase("drc")
    try:
        database.load(str(report))
    except RuntimeError as error:
        raise SystemExit(f"{report}: unreadable ({str(error).splitlines()[0]})") from None
    found = {category.name(): category.num_items() for category in database.each_category()}
    if not found:
        raise SystemExit(f"{report}: no rules in the report")
    return found


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__.strip())
    found = counts(sys.argv[1])
    flagged = {name: count for name, count in found.items() if count}
    for name, count in flagged.items():
        print(f"{name} {count}")
    print(f"{len(found)} rules, {len(flagged)} flagged, {sum(flagged.values())} items")
