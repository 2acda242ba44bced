"""Raw file reader tests

Each test writes its raw file in ngspice's ASCII layout from a known answer: the
response of a 1 kOhm, 10 pF low-pass, 1 / (1 + j 2 pi f R C).
"""

import numpy as np
import pytest

from puktune import rawfile

POLE_HZ = 1 / (2 * np.pi * 1e3 * 10e-12)
FREQUENCIES = (1e3, POLE_HZ, 1e9)


def plot_text(title, plotname, names, rows, complex_values):
    """One plot in ngspice's ASCII raw layout."""
    lines = [f"Title: {title}", "Date: Wed Dec 23 03:23:52  2026", f"Plotname: {plotname}",
             f"Flags: {'complex' if complex_values else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        cells = [f"{value.real:.15e},{value.imag:.15e}" if complex_values else f"{value:.15e}" for value in row]
        lines.append(f" {index}\t{cells[0]}")
        lines += [f"\t{cell}" for cell in cells[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def rc_text():
    rows = [(complex(frequency), 1 / (1 + 1j * frequency / POLE_HZ)) for frequency in FREQUENCIES]
    return plot_text("rc low-pass, 1 kOhm and 10 pF", "AC Analysis",
                     [("frequency", "frequency grid=3"), ("v(b)", "voltage")], rows, True)


@pytest.fixture
def rc_ac(tmp_path):
    path = tmp_path / "rc_ac.raw"
    path.write_text(rc_text())
    return path


def test_reads_complex_plot(rc_ac):
    plot = rawfile.read_plot(rc_ac)
    frequency = np.real(rawfile.vector(plot, "frequency"))
    response = rawfile.vector(plot, "V(b)")
    assert frequency[1] == pytest.approx(1.591549e7, rel=1e-6)
    # The pole gives -3 dB and -45 degrees, and a decade above 1e9 Hz it is down 36 dB
    assert abs(response[1]) == pytest.approx(np.sqrt(0.5), rel=1e-9)
    assert np.angle(response[1], deg=True) == pytest.approx(-45.0)
    assert 20 * np.log10(abs(response[2])) == pytest.approx(-35.96, abs=0.01)


def test_picks_plot_by_name(tmp_path):
    path = tmp_path / "two_plots.raw"
    path.write_text(plot_text("two plots", "Transient Analysis", [("time", "time"), ("v(lock)", "voltage")],
                              [(0.0, 0.0), (1e-9, 1.2)], False)
                    + plot_text("two plots", "AC Analysis", [("frequency", "frequency grid=3"), ("v(b)", "voltage")],
                                [(1e3 + 0j, 1 + 0j)], True))
    plot = rawfile.read_plot(path, "transient")
    assert list(rawfile.vector(plot, "v(lock)")) == [0.0, 1.2]
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_plot(path)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_plot(path, "noise")


def garbled():
    """The pole's value written with a semicolon for the comma."""
    pole = "\t5.000000000000000e-01,-5.000000000000000e-01"
    text = rc_text()
    assert pole in text
    return text.replace(pole, pole.replace(",", ";"))


def truncated():
    """The last point cut off."""
    text = rc_text()
    return text[:text.index(" 2\t")]


@pytest.mark.parametrize("make", [garbled, truncated, None], ids=["garbled", "truncated", "missing"])
def test_bad_files_fail(make, tmp_path):
    path = tmp_path / "bad.raw"
    if make is not None:
        path.write_text(make())
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_plot(path)


def test_missing_vector_fails(rc_ac):
    plot = rawfile.read_plot(rc_ac)
    with pytest.raises(rawfile.RawFileError):
        rawfile.vector(plot, "v(out)")
