"""Logic bench reader tests"""

import os
import pathlib
import subprocess
import sys

import pytest

from puktune.logic import LogicReadError, failures, listed, read_checks, read_reset

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"


SUMMARY_BEFORE_MODE = "unknown bits: 1100000101 (code[4:0], phr, phi, strb, rboff, lock)"
SUMMARY_WITH_MODE = ("unknown bits: 1100000101000100000 "
                     "(code[4:0], phr, phi, strb, rboff, lock, s1, s2, s3, low, lcode[4:0])")


def case(name):
    return (CASES / name).read_text()


def reset_case(name):
    """A stored reset log, its summary widened by the mode outputs with LOW unknown."""
    return case(name).replace(SUMMARY_BEFORE_MODE, SUMMARY_WITH_MODE)


def test_reset_known_answer():
    print("reset test output with five unknown bits")
    reading = read_reset(reset_case("logic_reset_known.log"))
    assert reading.unknown_outputs == 5
    assert reading.unknown_bits == "1100000101000100000"
    assert (reading.samples, reading.searches, reading.locked) == (9515, 4, 3)


def test_reset_without_mode_outputs_fails():
    print("reset test output from before the mode outputs")
    with pytest.raises(LogicReadError, match="19 binary digits"):
        read_reset(case("logic_reset_known.log"))


def test_reset_clean_run_reads_zero():
    text = reset_case("logic_reset_known.log").replace("unknown bits: 1100000101000100000",
                                                       "unknown bits: 0000000000000000000")
    assert read_reset(text).unknown_outputs == 0


def test_reset_garbled_bits_fail():
    with pytest.raises(LogicReadError, match="binary digits"):
        read_reset(case("logic_reset_garbled.log"))


def test_reset_missing_summary_fails():
    with pytest.raises(LogicReadError, match="samples, searches, unknown"):
        read_reset(reset_case("logic_reset_missing.log"))


def test_reset_short_bit_field_fails():
    text = reset_case("logic_reset_known.log").replace("unknown bits: 1100000101000100000",
                                                       "unknown bits: 110000010100010000")
    with pytest.raises(LogicReadError):
        read_reset(text)


def test_reset_repeated_summary_fails():
    text = reset_case("logic_reset_known.log") + "samples: 10\n"
    with pytest.raises(LogicReadError, match="twice"):
        read_reset(text)


def test_reset_without_samples_fails():
    text = reset_case("logic_reset_known.log").replace("samples: 9515", "samples: 0")
    with pytest.raises(LogicReadError, match="no samples"):
        read_reset(text)


def test_checks_known_answer():
    print("seven checks, two missed and one listed")
    checks = read_checks(case("logic_checks_known.txt"))
    assert len(checks) == 7
    assert failures(checks) == 2
    assert listed(checks) == 1
    missed = [check.name for check in checks if not check.passed and not check.listed]
    assert missed == ["sweep/mode0/r-15.0/c-15.0/exhaustive", "sweep/mode0/r-15.0/c-15.0/model_search"]
    assert [check.name for check in checks if check.listed] == ["sweep/mode0/r-14.0/c-15.0/nearest"]
    assert checks[2].detail == "code 30, exhaustive 31"


def test_listed_miss_is_not_a_failure():
    text = case("logic_checks_known.txt").replace("check miss", "check pass")
    checks = read_checks(text)
    assert (failures(checks), listed(checks)) == (0, 1)
    text = case("logic_checks_known.txt").replace("check listed", "check miss")
    checks = read_checks(text)
    assert (failures(checks), listed(checks)) == (3, 0)


def test_checks_unknown_status_fails():
    text = case("logic_checks_known.txt").replace("check listed", "check noted")
    with pytest.raises(LogicReadError, match="line 7"):
        read_checks(text)


def test_checks_garbled_line_fails():
    with pytest.raises(LogicReadError, match="line 3"):
        read_checks(case("logic_checks_garbled.txt"))


def test_checks_missing_closing_line_fails():
    with pytest.raises(LogicReadError, match="stopped early"):
        read_checks(case("logic_checks_missing.txt"))


def test_checks_count_must_agree():
    text = case("logic_checks_known.txt").replace("checks end 7", "checks end 8")
    with pytest.raises(LogicReadError, match="8 checks"):
        read_checks(text)


def test_checks_after_closing_line_fail():
    text = case("logic_checks_known.txt") + "check pass late: detail\n"
    with pytest.raises(LogicReadError, match="follows the closing line"):
        read_checks(text)


def test_checks_empty_fails():
    with pytest.raises(LogicReadError):
        read_checks("checks end 0\n")
    with pytest.raises(LogicReadError):
        read_checks("")


@pytest.mark.parametrize("bench", ["logic_reset.py", "logic_bench.py"])
def test_bench_without_simulator_fails(bench, tmp_path):
    print(f"{bench} with no Icarus on the path")
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / bench)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "unknown_outputs =" not in result.stdout
