"""Offset sigma read by the model sweep"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import sweep  # noqa: E402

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
