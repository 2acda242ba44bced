"""Offset sigma read by the model sweep"""

import dataclasses
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import sweep  # noqa: E402
from puktune import model  # noqa: E402
from test_model import ideal  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_sigma_of_samples():
    cmp_sigma, opamp_sigma = sweep.offset_sigmas(CASES / "offset_samples.csv")
    assert cmp_sigma == pytest.approx(1e-3)
    assert opamp_sigma == pytest.approx(0.2 * 2 ** 0.5 * 1e-3)


def test_sigma_as_written():
    assert sweep.offset_sigmas(CASES / "offset_sigma.csv") == pytest.approx((0.545e-3, 0.462e-3))


def test_too_few_samples_or_garbled_or_missing_fails():
    with pytest.raises(sweep.SweepError):
        sweep.offset_sigmas(CASES / "offset_one_sample.csv")
    with pytest.raises(ValueError):
        sweep.offset_sigmas(CASES / "offset_garbled.csv")
    with pytest.raises(OSError):
        sweep.offset_sigmas(CASES / "no_such_values.csv")


def test_error_sign():
    assert sweep.error_pct(2.205e6, 0) == pytest.approx(5.0)
    assert sweep.error_pct(722e3, 1) == pytest.approx(-5.0)
    assert sweep.error_pct(105e3, 2) == pytest.approx(5.0)
    assert sweep.error_pct(12.35e3, 3) == pytest.approx(-5.0)


def test_grid_of_the_low_modes(monkeypatch):
    monkeypatch.setattr(sweep, "POINTS", 3)
    parameters = ideal()
    reference = sweep.grid(parameters, 1)[1]
    for mode in model.LOW_MODES:
        print(f"grid of mode {mode}")
        scales, codes, errors, cycles = sweep.grid(parameters, mode)
        assert scales == pytest.approx([0.85, 1.0, 1.15])
        assert codes.tolist() == reference.tolist() and codes[1, 1] == 12
        assert np.max(np.abs(errors)) < 1.0
        assert cycles <= 64

    # Twice the 13 kHz mode's strings halve its cutoff
    slow = dataclasses.replace(parameters, string={**parameters.string, 3: 2 * parameters.string[3]},
                               input_string={**parameters.input_string, 3: 2 * parameters.input_string[3]})
    assert sweep.grid(slow, 3)[2][1, 1] == pytest.approx(-50.0, abs=0.5)
