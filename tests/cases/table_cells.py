import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from linsize import problem, tables  # noqa: E402

WHOLE = ROOT / "build/tables"
CELLS = ROOT / "tests/cases/table_cells.txt"
COMMAND = "python tests/cases/table_cells.py"


def recorder(read):
    """Grid.lookup, noting the cells that each call reads: the nodes on both sides in W and L."""
    lookup = tables.Grid.lookup

    def noted(grid, setting, size, *arguments, **keywords):
        if grid.folder.resolve() != WHOLE.resolve():
            return lookup(grid, setting, size, *arguments, **keywords)
        (width, _), (length, _), _ = size
        found = np.broadcast_arrays(np.asarray(setting, dtype=np.int64), np.asarray(width), np.asarray(length))
        for position, start, other in np.unique(np.stack([value.ravel() for value in found]), axis=1).T:
            process, temperature = grid.settings[position]
            for step in (0, 1):
                for across in (0, 1):
                    read.add(((process, grid.kind, float(temperature)),
                              (tables.WIDTHS[start + step], tables.LENGTHS[grid.kind][other + across])))
        return lookup(grid, setting, size, *arguments, **keywords)

    return noted


def main():
    """Runs the suite and the first guess on the whole grid (make tables), with the built OTA (make ota) that the
    suite reads, and lists the cells that they read."""
    try:
        whole = tables.index(WHOLE) is None
    except tables.TableError as error:
        raise SystemExit(f"error: {error}") from None
    if not whole:
        raise SystemExit(f"error: {WHOLE} holds a cut; the cells are found on the whole grid, run make tables")
    read = set()
    tables.Grid.lookup = recorder(read)

    # TESTS
    os.environ["LINSIZE_TABLES"] = str(WHOLE)
    os.chdir(ROOT)
    # The test of the list itself reads no tables, and fails while there is no list yet.
    code = pytest.main(["-q", "-p", "no:cacheprovider", "tests", "--deselect",
                        "tests/test_tables.py::test_the_committed_list_of_cells_reads_and_names_its_command"])
    if code != 0:
        raise SystemExit(f"error: pytest exited with {code}; a test that stopped early may not have read all its "
                         f"cells")

    # FIRST GUESS
    problem.Problem(ROOT / "designs/ota/sizing.toml", ROOT / "signoff/ota.toml",
                    ROOT / "designs/ota/area_model.json", table_folder=WHOLE).guess()

    cut = {}
    for setting, cell in read:
        cut.setdefault(setting, set()).add(cell)
    tables.write_cells(CELLS, cut, f"Written by `{COMMAND}`: the cells of the device tables that the pytest suite "
                                   f"and the engine's first guess read on the whole grid. Run it again, do not edit.")
    held = sum(len(cells) for cells in cut.values())
    every = sum(len(tables.every_cell(kind)) for _, kind, _ in cut)
    print(f"{CELLS.relative_to(ROOT)}: {held} of the {every} cells of {len(cut)} settings")


if __name__ == "__main__":
    main()
