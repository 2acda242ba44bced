"""Filter and tuning model against known answers"""

import dataclasses
import types

import numpy as np
import pytest
from scipy import integrate, signal

from puktune import measure, model

R = 10e3
FINE_STEP = 0.0213
FIXED_SHARE = 0.718
# Passband edge of the 2.1 MHz mode, whose -3 dB point lies 1.059 times higher
EDGE = 2 * np.pi * 2.1e6 / 1.059
# String of each mode against R, with the sections' 11 bank copies in the low modes
SECTION_COPIES = 11
STRING_SCALE = {0: 1.0, 1: 2.763, 2: 2.1e6 / (12 * 100e3), 3: 2.1e6 / (12 * 13e3)}


def ideal(gain=1e9, gbw=1e15, pole=1e15, zero=1e15, virtual_ground=0.0, series=0.0, noise=0.0,
          offsets=(0.0, 0.0, 0.0), section_series=0.0):
    """Ideal blocks: code 12 gives each integrator its prototype value, in every mode at its own cutoff.

    The second pole and the zero cancel unless they are given apart.
    """
    prototype = model.ladder_prototype()
    banks = {}
    for bank, g in (("c1", prototype[0]), ("c2", prototype[1]), ("c3", prototype[2])):
        unit = g / (EDGE * R) / (FIXED_SHARE + 12 * FINE_STEP)
        banks[bank] = ([unit * (FIXED_SHARE + code * FINE_STEP) for code in range(model.CODES)],
                       [series] * model.CODES)
    # The replica's bank is c2 less half a unit
    unit = banks["c2"][0][1] - banks["c2"][0][0]
    banks[model.REPLICA_BANK] = ([value - unit / 2 for value in banks["c2"][0]], [series] * model.CODES)
    sections = {bank: ([SECTION_COPIES * value for value in banks[bank][0]], [section_series] * model.CODES)
                for bank in model.SECTIONS}
    return model.Parameters(
        corner="tt", temperature=26.85, string={mode: scale * R for mode, scale in STRING_SCALE.items()},
        input_string={mode: scale * R / 2 for mode, scale in STRING_SCALE.items()}, replica_input=R,
        replica_ground=R, window_charge=0.0, banks=banks, sections=sections, opamp_gain=gain, opamp_gbw=gbw,
        opamp_pole=pole, opamp_zero=zero, virtual_ground_capacitance=virtual_ground,
        opamp_noise={"frequency": [1.0, 1e9], "density": [noise, noise]}, cmp_offsets=offsets)


def test_prototype_matches_published_values():
    assert model.ladder_prototype() == pytest.approx([1.7058, 1.2296, 2.5408, 1.2296, 1.7058], abs=2e-4)


def test_ideal_filter_is_the_prototype():
    parameters = ideal()
    frequency = np.logspace(4, 7, 61)
    zeros, poles, gain = signal.cheb1ap(5, 0.5)
    _, expected = signal.freqs_zpk(zeros, poles * EDGE, gain * EDGE ** 5, 2 * np.pi * frequency)
    found = model.response(parameters, 0, 12, frequency)
    # The prototype's gain at DC is 1 for an odd order
    assert np.abs(found) == pytest.approx(np.abs(expected), rel=1e-6)
    assert model.cutoff(parameters, 0, 12) == pytest.approx(2.1e6, rel=3e-3)


def test_slow_mode_scales_the_cutoff():
    parameters = ideal()
    assert model.cutoff(parameters, 1, 12) == pytest.approx(2.1e6 / 2.763, rel=3e-3)


def test_low_modes_put_the_section_beside_each_bank():
    parameters = ideal()
    assert model.cutoff(parameters, 2, 12) == pytest.approx(100e3, rel=3e-3)
    assert model.cutoff(parameters, 3, 12) == pytest.approx(13e3, rel=3e-3)

    # Twelve times the bank's capacitance in the low modes, the bank alone otherwise
    frequency = np.array([1e3, 50e3])
    s = 2j * np.pi * frequency
    for mode, copies in ((0, 1), (1, 1), (2, 12), (3, 12)):
        admittance = model.network(parameters, mode, 7, frequency)[3]
        for k, (bank, _) in enumerate(model.LADDER):
            assert admittance[:, k] == pytest.approx(copies * s * parameters.banks[bank][0][7], rel=1e-12)


def test_low_mode_cutoff_is_read_against_1_khz():
    # At 10 kHz the 13 kHz mode sits in a ripple valley, so a 10 kHz reference would move the cutoff
    parameters = ideal()
    response = np.abs(model.response(parameters, 3, 12, [1e3, 10e3]))
    assert 20 * np.log10(response[1] / response[0]) < -0.3
    assert model.cutoff(parameters, 3, 12) == pytest.approx(13e3, rel=3e-3)


def test_section_series_resistance_acts_in_the_low_modes_alone():
    plain = ideal(series=30.0)
    leading = ideal(series=30.0, section_series=2e3)
    frequency = np.array([5e3, 90e3])
    for mode in (0, 1):
        assert model.response(leading, mode, 12, frequency) == pytest.approx(
            model.response(plain, mode, 12, frequency), rel=1e-12)
        assert model.input_noise(leading, mode, 12, frequency) == pytest.approx(
            model.input_noise(plain, mode, 12, frequency), rel=1e-12)

    # The section's lead resistance adds its own branch and its own noise
    s = 2j * np.pi * frequency
    admittance = model.network(leading, 2, 12, frequency)[3][:, 0]
    bank, section = leading.banks["c1"][0][12], leading.sections["c1"][0][12]
    assert admittance == pytest.approx(s * bank / (1 + 30.0 * s * bank) + s * section / (1 + 2e3 * s * section),
                                       rel=1e-12)
    assert np.all(model.input_noise(leading, 2, 12, frequency) > model.input_noise(plain, 2, 12, frequency))


def test_cutoff_follows_the_code():
    parameters = ideal()
    ratio = model.cutoff(parameters, 0, 0) / model.cutoff(parameters, 0, 31)
    assert ratio == pytest.approx((FIXED_SHARE + 31 * FINE_STEP) / FIXED_SHARE, rel=1e-3)


def test_ideal_replica_integrates_reference_over_one_period():
    parameters = ideal()
    capacitance = parameters.banks[model.REPLICA_BANK][0][12]
    for mode in model.MODES:
        replica = model.Replica(parameters, mode)
        assert replica.vcomp(12) == pytest.approx(model.VREF * model.CLOCK_PERIOD / (R * capacitance), rel=1e-6)


def test_replica_offset_gain_in_both_modes():
    parameters = ideal()
    share = model.CLOCK_PERIOD / (R * parameters.banks[model.REPLICA_BANK][0][12])
    offset = 1e-3
    # The second string carries the offset for the period and the half period of HOLD
    for mode, gain in ((0, 2.5 * share), (1, share), (2, share), (3, share)):
        clean = model.Replica(parameters, mode).vcomp(12)
        shifted = model.Replica(parameters, mode, opamp_offset=offset).vcomp(12)
        assert (clean - shifted) / offset == pytest.approx(gain, rel=1e-4)


def test_finite_bandwidth_lowers_vcomp():
    gbw = 110e6
    parameters = ideal(gbw=gbw)
    capacitance = parameters.banks[model.REPLICA_BANK][0][12]
    loss = 1 - model.Replica(parameters, 0).vcomp(12) / model.Replica(ideal(), 0).vcomp(12)
    # Both strings lose the current that holds the virtual ground off zero
    expected = 2 / (2 * np.pi * gbw * R * capacitance)
    assert loss == pytest.approx(expected, rel=0.15)
    assert model.Replica(parameters, 1).vcomp(12) > model.Replica(parameters, 0).vcomp(12)


def test_opamp_gain_is_the_two_pole_fit():
    parameters = ideal(gain=310.0, gbw=111e6, pole=33e6, zero=-250e6)
    frequency = np.logspace(3, 8, 11)
    expected = measure.two_pole_gain(frequency, 310.0, 111e6, 33e6, -250e6)
    assert model.opamp_gain(parameters, 2j * np.pi * frequency) == pytest.approx(expected, rel=1e-12)
    # At the gain-bandwidth the first pole alone gives 90 degrees, and the pair adds its own phase
    phase = np.angle(model.opamp_gain(parameters, 2j * np.pi * 111e6))
    expected_phase = -(np.arctan(310) + np.arctan(111 / 33) + np.arctan(111 / 250))
    assert np.exp(1j * phase) == pytest.approx(np.exp(1j * expected_phase), abs=1e-9)


def test_virtual_ground_capacitance_enters_through_the_opamp():
    frequency = np.array([1e5, 2e6])
    plain = ideal(gain=310.0, gbw=111e6, pole=33e6, zero=55e6)
    loaded = dataclasses.replace(plain, virtual_ground_capacitance=2e-12)
    s = 2j * np.pi * frequency
    added = model.network(loaded, 0, 12, frequency)[0] - model.network(plain, 0, 12, frequency)[0]
    expected = s * 2e-12 / model.opamp_gain(plain, s)
    for k in range(5):
        assert added[:, k, k] == pytest.approx(expected, rel=1e-9)
    assert np.count_nonzero(added - added * np.eye(5)) == 0
    # With an ideal op-amp it has no effect
    ideal_loaded = ideal(virtual_ground=2e-12)
    assert model.cutoff(ideal_loaded, 0, 12) == pytest.approx(model.cutoff(ideal(), 0, 12), rel=1e-9)


def test_replica_pole_and_zero_at_one_frequency_cancel():
    single = model.Replica(ideal(gain=300.0, gbw=110e6), 0).vcomp(12)
    cancelled = model.Replica(ideal(gain=300.0, gbw=110e6, pole=40e6, zero=40e6), 0).vcomp(12)
    assert cancelled == pytest.approx(single, rel=1e-8)


def test_replica_second_pole_against_a_state_space_integration():
    gain, gbw, pole, zero = 300.0, 110e6, 35e6, 55e6
    parameters = ideal(gain=gain, gbw=gbw, pole=pole, zero=zero, series=160.0)
    capacitance = parameters.banks[model.REPLICA_BANK][0][12]
    series = 160.0

    # Op-amp from its transfer function, with the feedback branch solved for the virtual ground
    opamp = signal.StateSpace(*signal.zpk2ss([-2 * np.pi * zero], [-2 * np.pi * gbw / gain, -2 * np.pi * pole],
                                             gain * pole / zero * (2 * np.pi * gbw / gain)))

    def run(state, duration, g_input):
        g_total = g_input + 1 / R

        def derivative(_, x):
            y = (opamp.C @ x[1:])[0]
            v = (y + x[0] + series * g_input * model.VREF) / (1 + series * g_total)
            vc = (g_input * model.VREF - g_total * v) / capacitance
            return np.concatenate(([vc], opamp.A @ x[1:] + opamp.B[:, 0] * -v))

        return integrate.solve_ivp(derivative, (0, duration), state, method="Radau", rtol=1e-10,
                                   atol=1e-13).y[:, -1]

    # INTEGRATE, then HOLD with the second string alone
    state = run(np.zeros(1 + opamp.A.shape[0]), model.CLOCK_PERIOD, 1 / R)
    state = run(state, model.CLOCK_PERIOD / 2, 0.0)
    expected = -(opamp.C @ state[1:])[0]
    assert model.Replica(parameters, 0).vcomp(12) == pytest.approx(expected, rel=1e-6)
    # The second pole must move VCOMP, or the comparison above would not test it
    assert abs(model.Replica(ideal(gain=gain, gbw=gbw, series=160.0), 0).vcomp(12) / expected - 1) > 1e-4


def test_decisions_against_each_reference():
    parameters = ideal()
    replica = model.Replica(parameters, 0)
    value = replica.vcomp(12)
    assert replica.decisions(12) == (int(value > model.REFL), int(value > model.REFH), int(value > model.REFM))
    shifted = model.Replica(parameters, 0, cmp_offsets=(0.0, 0.0, value - model.REFM + 1e-4))
    assert shifted.decisions(12)[2] == 0


def test_search_finds_the_exhaustive_code_over_the_range():
    misses = []
    for r_scale in np.linspace(0.85, 1.15, 13):
        for c_scale in np.linspace(0.85, 1.15, 13):
            replica = model.Replica(ideal().scaled(r_scale, c_scale), 0)
            result = model.search(replica)
            if result.code != model.exhaustive_code(replica) or result.cycles > 64:
                misses.append((r_scale, c_scale, result.code))
    assert not misses


def test_search_saturates_beyond_the_range():
    # A small RC needs the largest bank
    small = model.search(model.Replica(ideal().scaled(0.6, 0.6), 0))
    large = model.search(model.Replica(ideal().scaled(1.4, 1.4), 0))
    assert small.code == 31 and large.code == 0
    assert small.cycles <= 64 and large.cycles <= 64


def test_search_counts_cycles_from_reset():
    result = model.search(model.Replica(ideal(), 0))
    assert result.cycles == model.SETTLE_CYCLES + 3 * len(result.measurements)


def test_code_outside_the_bank_fails():
    with pytest.raises(model.ModelError):
        model.Replica(ideal(), 0).vcomp(32)


def test_low_modes_search_as_the_760k_mode():
    parameters = ideal(gain=300.0, gbw=110e6, pole=35e6, zero=55e6).scaled(1.07, 0.96)
    reference = model.search(model.Replica(parameters, 1))
    for mode in model.LOW_MODES:
        result = model.search(model.Replica(parameters, mode))
        assert (result.code, result.measurements) == (reference.code, reference.measurements)
        assert model.Replica(parameters, mode).vcomp(9) == model.Replica(parameters, 1).vcomp(9)
    # The second string of the 2.1 MHz mode sets it apart
    assert model.Replica(parameters, 0).vcomp(9) < 0.999 * model.Replica(parameters, 1).vcomp(9)


def test_unknown_mode_fails():
    with pytest.raises(model.ModelError):
        model.Replica(ideal(), 4)
    with pytest.raises(model.ModelError):
        model.cutoff(ideal(), 4, 12)
    with pytest.raises(model.ModelError):
        model.response(ideal(), -1, 12, [1e3])


def test_noise_at_low_frequency():
    # At low frequency every virtual-ground current reaches the output with weight R/2
    kelvin = 300.0
    thermal = 4 * model.BOLTZMANN * kelvin
    quiet = model.input_noise(ideal(), 0, 12, [100.0])[0]
    assert quiet == pytest.approx(np.sqrt(6 * thermal * R), rel=1e-3)
    amplifier = 5e-9
    noisy = model.input_noise(ideal(noise=amplifier), 0, 12, [100.0])[0]
    assert noisy == pytest.approx(np.sqrt(6 * thermal * R + 8 * amplifier ** 2), rel=1e-3)
    # Each mode's own strings
    for mode in model.MODES:
        low = model.input_noise(ideal(noise=amplifier), mode, 12, [100.0])[0]
        assert low == pytest.approx(np.sqrt(6 * thermal * R * STRING_SCALE[mode] + 8 * amplifier ** 2), rel=1e-3)


def test_noise_figure_of_every_mode():
    # In the passband the input noise stays near its low-frequency value, and the average sees it
    kelvin = 300.0
    thermal = 4 * model.BOLTZMANN * kelvin
    for mode in model.MODES:
        found = model.figures(ideal(), mode, 12)["noise_v"]
        assert found == pytest.approx(np.sqrt(6 * thermal * R * STRING_SCALE[mode]), rel=0.25)


def test_flicker_noise_reaches_the_low_modes_band():
    # An op-amp density falling as 1/sqrt(f) from 1 kHz, far above the resistors'
    frequency = np.logspace(2, 8, 61)
    density = 1e-6 * np.sqrt(1e3 / frequency)
    parameters = dataclasses.replace(ideal(), opamp_noise={"frequency": list(frequency), "density": list(density)})
    found = model.figures(parameters, 3, 12)["noise_v"]
    # Each of the eight op-amp inputs reaches the input with weight 1 at low frequency, and the
    # power average of 1/f from 1 kHz to 13 kHz is ln(13)/12 of its value at 1 kHz
    expected = np.sqrt(8 * 1e-12 * np.log(13) / 12)
    assert found == pytest.approx(expected, rel=0.25)
    assert found > 2 * model.figures(ideal(), 3, 12)["noise_v"]


def test_noise_table_must_reach_1_khz():
    parameters = ideal()
    with pytest.raises(model.ModelError):
        dataclasses.replace(parameters, opamp_noise={"frequency": [10e3, 1e8], "density": [1e-8, 1e-8]})
    with pytest.raises(model.ModelError):
        dataclasses.replace(parameters, opamp_noise={"frequency": [1e8, 1e3], "density": [1e-8, 1e-8]})
    with pytest.raises(model.ModelError):
        dataclasses.replace(parameters, opamp_noise={"frequency": [1e3, 1e8], "density": [1e-8]})
    narrow = dataclasses.replace(parameters, opamp_noise={"frequency": [1e3, 1e6], "density": [1e-8, 1e-8]})
    with pytest.raises(model.ModelError):
        model.input_noise(narrow, 0, 12, [2e6])


def test_scaling_moves_every_figure():
    parameters = ideal(gbw=100e6, pole=35e6, zero=-200e6)
    scaled = parameters.scaled(1.1, 0.8)
    assert scaled.string[0] == pytest.approx(1.1 * R)
    assert scaled.banks["c3"][0][5] == pytest.approx(0.8 * parameters.banks["c3"][0][5])
    assert scaled.string[3] == pytest.approx(1.1 * parameters.string[3])
    assert scaled.sections["c2"][0][5] == pytest.approx(0.8 * parameters.sections["c2"][0][5])
    assert model.cutoff(scaled, 3, 12) == pytest.approx(model.cutoff(parameters, 3, 12) / 0.88, rel=1e-3)
    assert scaled.opamp_gbw == pytest.approx(100e6 / 0.88)
    assert scaled.opamp_pole == pytest.approx(35e6 / 0.88)
    assert scaled.opamp_zero == pytest.approx(-200e6 / 0.88)
    assert scaled.opamp_gain == parameters.opamp_gain


def test_parameters_round_trip_and_garbled_input():
    parameters = ideal()
    assert model.Parameters.from_json(parameters.to_json()) == dataclasses.replace(
        parameters, opamp_noise={"frequency": [1.0, 1e9], "density": [0.0, 0.0]})
    with pytest.raises(model.ModelError):
        model.Parameters.from_json("{}")
    with pytest.raises(model.ModelError):
        model.Parameters.from_json(parameters.to_json().replace('"opamp_gain"', '"gain"'))
    with pytest.raises(model.ModelError):
        model.Parameters.from_json(parameters.to_json().replace('"opamp_pole"', '"pole"'))
    with pytest.raises(model.ModelError):
        model.Parameters.from_json(parameters.to_json().replace('"opamp_zero": 1000000000000000.0', '"opamp_zero": "far"'))
    with pytest.raises(model.ModelError):
        model.Parameters.from_json(parameters.to_json().replace('"opamp_zero": 1000000000000000.0', '"opamp_zero": 0'))
    with pytest.raises(ValueError):
        model.Parameters.from_json("not json")


def test_sections_and_low_strings_round_trip_and_must_be_given():
    parameters = ideal(section_series=12.0)
    read = model.Parameters.from_json(parameters.to_json())
    assert read.sections == parameters.sections
    assert read.string == parameters.string and read.input_string == parameters.input_string
    assert model.cutoff(read, 3, 12) == model.cutoff(parameters, 3, 12)
    text = parameters.to_json()
    with pytest.raises(model.ModelError):
        model.Parameters.from_json(text.replace('"sections"', '"low_sections"'))
    with pytest.raises(model.ModelError):
        model.Parameters.from_json(text.replace('"3":', '"4":'))
    with pytest.raises(model.ModelError):
        dataclasses.replace(parameters, sections={bank: parameters.sections[bank] for bank in ("c1", "c2")})
    sections = dict(parameters.sections)
    sections["c3"] = (sections["c3"][0][:-1], sections["c3"][1][:-1])
    with pytest.raises(model.ModelError):
        dataclasses.replace(parameters, sections=sections)
    sections["c3"] = (parameters.sections["c3"][0][::-1], parameters.sections["c3"][1])
    with pytest.raises(model.ModelError):
        dataclasses.replace(parameters, sections=sections)


def test_falling_bank_is_refused():
    parameters = ideal()
    banks = dict(parameters.banks)
    banks["c2"] = (banks["c2"][0][::-1], banks["c2"][1])
    with pytest.raises(model.ModelError):
        dataclasses.replace(parameters, banks=banks)


def test_window_charge_adds_its_share():
    parameters = ideal()
    capacitance = parameters.banks[model.REPLICA_BANK][0][12]
    charge = 0.1e-12
    shifted = dataclasses.replace(parameters, window_charge=charge)
    for mode in (0, 1):
        gain = model.Replica(shifted, mode).vcomp(12) - model.Replica(parameters, mode).vcomp(12)
        assert gain == pytest.approx(charge / capacitance, rel=1e-6)


def test_half_unit_replica_rounds_to_the_nearest_code(monkeypatch):
    parameters = ideal()
    # REFM at the ideal replica's VCOMP for the capacitance that gives the nominal cutoff
    target = parameters.banks["c2"][0][12]
    monkeypatch.setattr(model, "REFM", model.VREF * model.CLOCK_PERIOD / (R * target))
    misses = []
    for rc_scale in np.linspace(0.75, 1.32, 58):
        scaled = parameters.scaled(rc_scale, 1.0)
        replica = model.Replica(scaled, 0)
        kept = model.exhaustive_code(replica)
        errors = [abs(model.cutoff(scaled, 0, code) / 2.1e6 - 1) for code in range(max(kept - 1, 0), min(kept + 2, 32))]
        nearest = max(kept - 1, 0) + int(np.argmin(errors))
        if kept != nearest:
            misses.append((round(rc_scale, 3), kept, nearest))
    assert not misses


def test_replica_bank_without_the_half_unit_truncates(monkeypatch):
    parameters = ideal()
    banks = dict(parameters.banks)
    banks[model.REPLICA_BANK] = banks["c2"]
    truncating = dataclasses.replace(parameters, banks=banks)
    target = parameters.banks["c2"][0][12]
    monkeypatch.setattr(model, "REFM", model.VREF * model.CLOCK_PERIOD / (R * target))
    # Just above the capacitance of code 12, code 12 is nearer, but the search keeps 11
    scaled = truncating.scaled(1.003, 1.0)
    assert model.exhaustive_code(model.Replica(scaled, 0)) == 11
    assert model.exhaustive_code(model.Replica(parameters.scaled(1.003, 1.0), 0)) == 12


def test_drift_of_identical_parameters_is_zero():
    parameters = ideal(gain=310.0, gbw=111e6, pole=33e6, zero=55e6, offsets=(1e-4, -2e-4, 3e-4))
    assert model.parameters_drift(parameters, model.Parameters.from_json(parameters.to_json())) == 0.0


def test_drift_finds_one_changed_figure():
    parameters = ideal(gain=310.0, gbw=111e6, pole=33e6, zero=55e6, offsets=(1e-4, -2e-4, 3e-4))
    assert model.parameters_drift(dataclasses.replace(parameters, opamp_pole=33e6 * 1.02), parameters) \
        == pytest.approx(2.0, rel=1e-9)
    assert model.parameters_drift(dataclasses.replace(parameters, replica_ground=R * 0.98), parameters) \
        == pytest.approx(2.0, rel=1e-9)
    banks = dict(parameters.banks)
    capacitance = list(banks["c2"][0])
    capacitance[31] *= 1.02
    banks["c2"] = (capacitance, banks["c2"][1])
    assert model.parameters_drift(dataclasses.replace(parameters, banks=banks), parameters) \
        == pytest.approx(2.0, rel=1e-9)
    with_series = ideal(section_series=10.0)
    series = [10.0] * model.CODES
    series[4] *= 1.02
    sections = {**with_series.sections, "c3": (with_series.sections["c3"][0], series)}
    assert model.parameters_drift(dataclasses.replace(with_series, sections=sections), with_series) \
        == pytest.approx(2.0, rel=1e-9)
    assert model.parameters_drift(dataclasses.replace(parameters, string={**parameters.string, 3: 1.02 *
                                                                         parameters.string[3]}), parameters) \
        == pytest.approx(2.0, rel=1e-9)
    assert model.parameters_drift(dataclasses.replace(parameters, input_string={**parameters.input_string, 2: 0.98 *
                                                                               parameters.input_string[2]}),
                                  parameters) == pytest.approx(2.0, rel=1e-9)
    # Offsets against 1 mV and the window charge against 10 fC
    assert model.parameters_drift(dataclasses.replace(parameters, cmp_offsets=(1e-4, -2e-4, 3.2e-4)), parameters) \
        == pytest.approx(2.0, rel=1e-6)
    assert model.parameters_drift(dataclasses.replace(parameters, window_charge=-0.2e-15), parameters) \
        == pytest.approx(2.0, rel=1e-6)


def test_drift_takes_the_largest_in_either_order():
    parameters = ideal(gain=310.0, gbw=111e6, pole=33e6, zero=55e6)
    changed = dataclasses.replace(parameters, opamp_gain=310.0 * 1.01, opamp_zero=55e6 * 1.03)
    assert model.parameters_drift(changed, parameters) == pytest.approx(3.0, rel=1e-9)
    changed = dataclasses.replace(parameters, opamp_gain=310.0 * 1.03, opamp_zero=55e6 * 1.01)
    assert model.parameters_drift(changed, parameters) == pytest.approx(3.0, rel=1e-9)


def test_drift_against_a_missing_figure_fails():
    parameters = ideal()
    figures = {field.name: getattr(parameters, field.name) for field in dataclasses.fields(parameters)}

    # Parameters would refuse these, so plain objects carry them
    for name, value in (("string", {0: R, 1: R, 2: R}), ("cmp_offsets", (0.0, 0.0)), ("opamp_pole", None),
                        ("sections", {"c1": parameters.sections["c1"]}), ("sections", None)):
        garbled = dict(figures, **{name: value})
        if value is None:
            del garbled[name]
        with pytest.raises(model.ModelError):
            model.parameters_drift(parameters, types.SimpleNamespace(**garbled))
    with pytest.raises(model.ModelError):
        model.Parameters.from_json(parameters.to_json().replace('"window_charge"', '"charge"'))
