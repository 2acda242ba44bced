"""Table of the op grid"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import opgrid  # noqa: E402


def point(grid, name, lines):
    folder = grid / name / "spec/op/ss_cold_temp_-40.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("op bench at ss_cold\n" + "\n".join(lines) + "\n")


def verdict(mode, solver, kind, state="reset"):
    return f"info: op_{mode}_{state}_{solver} reached by {kind} in 2 s, latches cleared"


def every(mode, kind):
    return [verdict(mode, solver, kind, state) for state in ("reset", "locked") for solver in ("klu", "sparse")]


def test_rows_in_grid_order_with_each_solver_where_they_differ(tmp_path):
    point(tmp_path, "ss_85_1.32_299.0_1.725e-15", every(0, "direct") + [
        verdict(1, "klu", "direct"), verdict(1, "sparse", "direct"),
        verdict(1, "klu", "gmin", "locked"), verdict(1, "sparse", "fallback", "locked")])
    point(tmp_path, "ss_-40_1.08_221.0_1.275e-15", every(0, "source") + every(1, "direct"))
    lines, misses = opgrid.table(tmp_path)
    assert lines[0].endswith("| 2.1 MHz, reset | 2.1 MHz, locked | 760 kHz, reset | 760 kHz, locked |")
    assert lines[2] == "| ss | -40 °C | 1.08 V | 221 Ω/sq | 1.275 fF/µm² | source | source | direct | direct |"
    assert lines[3] == ("| ss | 85 °C | 1.32 V | 299 Ω/sq | 1.725 fF/µm² | direct | direct | direct "
                        "| gmin (KLU), fallback (Sparse) |")
    assert misses == 5


def test_missing_verdicts_count_as_misses(tmp_path):
    point(tmp_path, "ff_85_1.08_260.0_1.5e-15", every(0, "direct") + every(1, "direct")[1:])
    (tmp_path / "ff_-40_1.08_260.0_1.5e-15").mkdir()
    lines, misses = opgrid.table(tmp_path)
    assert "| ff | -40 °C | 1.08 V | 260 Ω/sq | 1.5 fF/µm² | missing | missing | missing | missing |" in lines
    assert ("| ff | 85 °C | 1.08 V | 260 Ω/sq | 1.5 fF/µm² | direct | direct | missing (KLU), direct (Sparse) "
            "| direct |") in lines
    assert misses == 9


def test_garbled_input_fails(tmp_path):
    point(tmp_path, "ss_85_1.08_260.0_1.5e-15", [verdict(0, "klu", "sideways")])
    with pytest.raises(ValueError, match="unknown start"):
        opgrid.table(tmp_path)
    with pytest.raises(ValueError, match="not a grid point"):
        opgrid.point_name("tt_27_1.2")
    with pytest.raises(ValueError, match="no grid point"):
        opgrid.table(tmp_path / "ss_85_1.08_260.0_1.5e-15" / "spec" / "op" / "ss_cold_temp_-40.0")
