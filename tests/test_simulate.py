"""Operating point checks of the ngspice runs"""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from puktune import simulate

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
FALLBACK_OPTIONS = ".option noopiter gminsteps=0 srcsteps=0"
# Each search stage switched off in turn, from the case deck that falls back
OPTIONS = {
    "direct": "",
    "gmin": ".option noopiter",
    "source": ".option noopiter gminsteps=0",
    "fallback": FALLBACK_OPTIONS,
}


def deck_log(tmp_path, kind):
    """Run the fallback case with one set of options and return its ngspice log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = (CASES / "op_fallback.sp").read_text()
    assert FALLBACK_OPTIONS in text
    deck = tmp_path / f"{kind}.sp"
    # signoff supplies vdd to a deck bench
    title, body = text.split("\n", 1)
    deck.write_text(f"{title}\n.param vdd=1.2\n" + body.replace(FALLBACK_OPTIONS, OPTIONS[kind]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "clamp_v = " in result.stdout
    return result.stdout + result.stderr


@pytest.mark.parametrize("kind", list(OPTIONS))
def test_each_stage_of_a_real_run(tmp_path, kind):
    assert simulate.start_kind(deck_log(tmp_path, kind)) == kind


def test_check_start_fails_the_fallback(tmp_path):
    for kind in OPTIONS:
        log = tmp_path / f"{kind}.log"
        log.write_text(deck_log(tmp_path, kind))
        if kind in simulate.ACCEPTED_STARTS:
            assert simulate.check_start(kind, log) == kind
        else:
            with pytest.raises(simulate.SimulationError, match=kind):
                simulate.check_start(kind, log)


def test_worst_of_several_operating_points_in_either_order():
    gmin = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    source = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
              "Note: Starting source stepping\nNote: Source stepping completed\n")
    fallback = "Note: Transient op started\nNote: Transient op finished successfully\n"
    assert simulate.start_kind(gmin + source) == "source"
    assert simulate.start_kind(source + gmin) == "source"
    assert simulate.start_kind(fallback + gmin) == "fallback"
    assert simulate.start_kind(gmin + fallback) == "fallback"
    assert simulate.start_kind("No. of Data Rows : 1\n") == "direct"


def test_failed_and_cut_short_searches():
    failed = ("Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
              "Error: Transient op failed, timestep too small\n")
    assert simulate.start_kind(failed) == "failed"
    assert simulate.start_kind("Note: Starting true gmin stepping\n") == "failed"
    assert simulate.start_kind("Note: Starting source stepping\nWarning: source stepping failed\n") == "failed"


def test_garbled_log_fails():
    with pytest.raises(simulate.SimulationError, match="without the start"):
        simulate.start_kind("Note: Source stepping completed\n")


def post(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches/start_check.py")], cwd=ROOT, capture_output=True,
                          text=True, env=environment)


def test_deck_check_fails_a_fallback_and_passes_gmin(tmp_path):
    (tmp_path / "run.log").write_text(deck_log(tmp_path, "fallback"))
    result = post(tmp_path)
    assert result.returncode == 1 and "fallback" in result.stderr
    (tmp_path / "run.log").write_text(deck_log(tmp_path, "gmin"))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "by gmin stepping" in result.stdout


def test_deck_check_fails_without_its_log(tmp_path):
    assert post(tmp_path).returncode == 1
    assert post(None).returncode == 1
