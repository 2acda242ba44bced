"""Raw file reader tests"""

import pathlib

import numpy as np
import pytest

from puktune import rawfile

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_reads_complex_plot():
    plot = rawfile.read_plot(CASES / "rc_ac.raw")
    frequency = np.real(rawfile.vector(plot, "frequency"))
    response = rawfile.vector(plot, "V(b)")
    assert frequency[1] == pytest.approx(1.591549e7, rel=1e-6)
    # The pole of 1 kOhm and 10 pF gives -3 dB and -45 degrees
    assert abs(response[1]) == pytest.approx(np.sqrt(0.5), rel=1e-9)
    assert np.angle(response[1], deg=True) == pytest.approx(-45.0)


def test_picks_plot_by_name():
    path = CASES / "tran_two_plots.raw"
    plot = rawfile.read_plot(path, "transient")
    assert list(rawfile.vector(plot, "v(lock)")) == [0.0, 1.2]
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_plot(path)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_plot(path, "noise")


@pytest.mark.parametrize("name", ["rc_ac_garbled.raw", "rc_ac_truncated.raw", "no_such_file.raw"])
def test_bad_files_fail(name):
    print(f"reading {name}")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_plot(CASES / name)


def test_missing_vector_fails():
    plot = rawfile.read_plot(CASES / "rc_ac.raw")
    with pytest.raises(rawfile.RawFileError):
        rawfile.vector(plot, "v(out)")
