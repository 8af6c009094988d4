import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sizing_report", ROOT / "doc/sizing_report.py")
sizing_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing_report)


def stage(table_candidates, ngspice_candidates, seconds):
    return {"table_candidates": table_candidates, "table_points": 81 * table_candidates,
            "ngspice_candidates": ngspice_candidates, "ngspice_points": 81 * ngspice_candidates, "seconds": seconds}


def run(first_feasible, least_area, table_candidates, command="linsize size designs/ota/sizing.toml --seed 1"):
    return {"command": command, "commit": "commit 0000000, clean tree", "binding_only": {"area_um2": 1400.0},
            "candidates_to_first_feasible": first_feasible, "candidates_to_least_area": least_area,
            "table_candidates": table_candidates}


def test_stage_table_sums_in_either_order():
    counts = {"global": stage(3240, 0, 111.0), "refinement": stage(321, 14, 214.0)}
    forward = sizing_report.stage_table(counts, 2.0, 1000.0)
    backward = sizing_report.stage_table(dict(reversed(counts.items())), 2.0, 1000.0)

    assert [row.split(" | ")[0] for row in forward[2:4]] == ["| global", "| refinement"]
    assert [row.split(" | ")[0] for row in backward[2:4]] == ["| refinement", "| global"]
    # 1,134 ngspice points at 2 a core-second and 288,441 table-model points at 1,000
    assert forward[-1] == backward[-1] == "| all |  |  | 3,561 | 288,441 | 14 | 1,134 | 325.0 | 855 |"


def test_speed_ratio_is_the_random_start_over_the_guess():
    guess = run(3, 6, 5000)
    cold = run(12, 9, 5500, guess["command"] + " --no-guess")

    assert sizing_report.speed_ratios(guess, cold) == pytest.approx(
        {"candidates_to_first_feasible": 4.0, "candidates_to_least_area": 1.5, "table_candidates": 1.1})
    assert "| random draws over the guess | | 4.00 | 1.50 | | 1.10 |" in sizing_report.speed_section(guess, cold)
    with pytest.raises(sizing_report.ReportError, match="not the random start"):
        sizing_report.speed_section(guess, run(12, 9, 5500, guess["command"] + " --seed 2 --no-guess"))


def test_missing_report_stops_before_writing(tmp_path):
    output = tmp_path / "ota_sizing.md"
    with pytest.raises(SystemExit) as stopped:
        sizing_report.main(["signoff run signoff/ota.toml -j 8", "0000000", "--root", str(tmp_path),
                            "--output", str(output)])

    assert "build/size/report.json: missing" in str(stopped.value.code)
    assert not output.exists()
