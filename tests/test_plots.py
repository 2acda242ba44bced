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
NOISE_NV = {"tt": 40.0, "ss_cold": 45.0, "ff_hot": 38.0, "ss_hot": 52.0}


def ac_text(cutoff_hz):
    frequency = np.logspace(3, 8, 1001)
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
    (folder / "source.txt").write_text("abc1234\n")
    return folder


def plot(script, folder, output):
    return subprocess.run([sys.executable, str(PLOTS / script), "--run", str(folder), "--output", str(output)],
                          capture_output=True, text=True, timeout=120)


def test_response_reads_each_corner(run, tmp_path):
    output = tmp_path / "response.png"
    result = plot("response.py", run, output)
    assert result.returncode == 0, result.stderr
    printed = {corner: (float(fast) * 1e6, float(slow) * 1e3)
               for corner, fast, slow in re.findall(r"(\w+): fc ([\d.]+) MHz and ([\d.]+) kHz", result.stdout)}
    assert printed.keys() == CUTOFFS.keys()
    for corner, (fast, slow) in CUTOFFS.items():
        assert printed[corner][0] == pytest.approx(fast, rel=1e-3)
        assert printed[corner][1] == pytest.approx(slow, rel=1e-3)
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
    assert "not 1 kHz to 100 MHz" in result.stderr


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
