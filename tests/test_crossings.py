"""Crossing record helpers"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import crossings  # noqa: E402


def test_cutoff_error_known_answers():
    print("cutoffs one percent either side of nominal")
    assert crossings.error_text("2.121e+06", 2.1e6) == "+1.00%"
    assert crossings.error_text("752.4e3", 760e3) == "-1.00%"


def test_cutoff_error_missing_and_garbled():
    assert crossings.error_text(None, 2.1e6) == "-"
    with pytest.raises(ValueError):
        crossings.error_text("2.1 MHz", 2.1e6)
