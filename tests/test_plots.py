"""Datasheet plot script tests

Each test writes a run folder as signoff sim leaves it, with raw files from a known answer:
the 0.5 dB Chebyshev response at a cutoff given for each corner, and a flat noise density.
"""

import pathlib
import re
import subprocess
import sys

import matplotlib.image
import numpy as np
import pytest

import chebyshev
from test_rawfile import plot_text

ROOT = pathlib.Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc/plots"
CUTOFFS = {"tt": (2.10e6, 760e3), "ss_cold": (2.05e6, 740e3), "ff_hot": (2.16e6, 790e3), "ss_hot": (2.00e6, 730e3)}
LOW_CUTOFFS = {"tt": (101e3, 12.9e3), "ss_cold": (97e3, 13.4e3), "ff_hot": (103e3, 12.7e3), "ss_hot": (99e3, 13.1e3)}
NOMINAL = (2.1e6, 760e3, 100e3, 13e3)
NOISE_NV = {"tt": 40.0, "ss_cold": 45.0, "ff_hot": 38.0, "ss_hot": 52.0}


def ac_text(cutoff_hz, start=1e3, stop=1e8):
    frequency = np.logspace(np.log10(start), np.log10(stop), 1001)
    gain = chebyshev.gain_db(frequency, cutoff_hz / chebyshev.cutoff_ratio())
    half = 0.5 * 10 ** (gain / 20)
    rows = [(complex(f), complex(h), complex(-h)) for f, h in zip(frequency, half)]
    return plot_text("ac", "AC Analysis", [("frequency", "frequency grid=3"), ("v(outp)", "voltage"),
                                           ("v(outn)", "voltage")], rows, True)


def noise_text(density_nv):
    rows = [(f, density_nv * 1e-9) for f in np.logspace(4, np.log10(2.2e6), 94)]
    return plot_text("noise", "Noise Spectral Density Curves",
                     [("frequency", "frequency grid=3"), ("inoise_spectrum", "voltage-density")], rows, False)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    for corner, (fast, slow) in CUTOFFS.items():
        corner_folder = folder / "spec/tune" / corner
        corner_folder.mkdir(parents=True)
        (corner_folder / "ac_0.raw").write_text(ac_text(fast))
        (corner_folder / "ac_1.raw").write_text(ac_text(slow))
        (corner_folder / "noise_0.raw").write_text(noise_text(NOISE_NV[corner]))
        low_folder = folder / "spec/tune_low" / corner
        low_folder.mkdir(parents=True)
        for mode, cutoff in ((2, LOW_CUTOFFS[corner][0]), (3, LOW_CUTOFFS[corner][1])):
            (low_folder / f"ac_{mode}.raw").write_text(ac_text(cutoff, 100, 100 * NOMINAL[mode]))
    (folder / "source.txt").write_text("abc1234\n")
    return folder


def plot(script, folder, output):
    return subprocess.run([sys.executable, str(PLOTS / script), "--run", str(folder), "--output", str(output)],
                          capture_output=True, text=True, timeout=120)


def test_response_reads_each_corner(run, tmp_path):
    output = tmp_path / "response.png"
    result = plot("response.py", run, output)
    assert result.returncode == 0, result.stderr
    printed = {corner: [float(error) for error in re.findall(r"[-+][\d.]+", errors)]
               for corner, errors in re.findall(r"(\w+): tuned cutoffs against nominal (.+)", result.stdout)}
    assert printed.keys() == CUTOFFS.keys()
    for corner in CUTOFFS:
        cutoffs = CUTOFFS[corner] + LOW_CUTOFFS[corner]
        expected = [100 * (cutoff / nominal - 1) for cutoff, nominal in zip(cutoffs, NOMINAL)]
        assert printed[corner] == pytest.approx(expected, abs=0.2)
    height, width = matplotlib.image.imread(output).shape[:2]
    assert width <= 800 and height <= 500


def test_noise_averages_each_corner(run, tmp_path):
    result = plot("noise.py", run, tmp_path / "noise.png")
    assert result.returncode == 0, result.stderr
    assert "ss_hot: 52.0 nV/rtHz" in result.stdout
    assert "ff_hot: 38.0 nV/rtHz" in result.stdout


def test_garbled_raw_file_fails(run, tmp_path):
    path = run / "spec/tune/ff_hot/ac_1.raw"
    path.write_text(path.read_text().replace("No. Points: 1001", "No. Points: 1002"))
    output = tmp_path / "response.png"
    result = plot("response.py", run, output)
    assert result.returncode != 0
    assert "cut short" in result.stderr
    assert not output.exists()


def test_short_sweep_fails(run, tmp_path):
    # A sweep that stops at 20 MHz, as the tune bench's did before
    (run / "spec/tune/tt/ac_0.raw").write_text(plot_text(
        "ac", "AC Analysis", [("frequency", "frequency grid=3"), ("v(outp)", "voltage"), ("v(outn)", "voltage")],
        [(complex(f), 1 + 0j, -1 + 0j) for f in np.logspace(3, np.log10(2e7), 50)], True))
    result = plot("response.py", run, tmp_path / "response.png")
    assert result.returncode != 0
    assert "not 1000 to 1e+08 Hz" in result.stderr


@pytest.mark.parametrize("missing", ["spec/tune/ss_hot/noise_0.raw", "source.txt"])
def test_missing_file_fails(run, tmp_path, missing):
    (run / missing).unlink()
    result = plot("noise.py", run, tmp_path / "noise.png")
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_tuning_without_replica_trace_fails(run, tmp_path):
    # A tuning raw file as the bench wrote it before it kept VCOMP and the decisions
    rows = [(t * 1e-9, 0.0, 1.2 if t > 20 else 0.0, 0.0) for t in range(0, 100, 5)]
    (run / "spec/tune/tt/tune_0.raw").write_text(plot_text(
        "tune", "Transient Analysis", [("time", "time"), ("v(clk)", "voltage"), ("v(rst_n)", "voltage"),
                                       ("v(lock)", "voltage")], rows, False))
    result = plot("tuning.py", run, tmp_path / "tuning.png")
    assert result.returncode != 0
    assert "no vector 'v(xcore.voutp)'" in result.stderr
