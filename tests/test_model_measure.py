"""Bank, op-amp and comparator measurements of the model bench"""

import importlib.util
import pathlib
import types

import numpy as np
import pytest

from puktune import measure, model, rawfile
from puktune.simulate import SimulationError
from test_rawfile import plot_text

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_series_rc_known_branch():
    frequency = 2e6
    capacitance = np.array([7.3e-12, 13.8e-12])
    resistance = np.array([161.0, 85.0])
    admittance = 1 / (resistance + 1 / (2j * np.pi * frequency * capacitance))
    found_c, found_r = measure.series_rc(admittance, frequency)
    assert found_c == pytest.approx(capacitance, rel=1e-9)
    assert found_r == pytest.approx(resistance, rel=1e-9)


def test_series_rc_refuses_an_inductive_or_empty_branch():
    with pytest.raises(measure.MeasureError):
        measure.series_rc([1 / (100 + 2j * np.pi * 1e6 * 1e-6)], 1e6)
    with pytest.raises(measure.MeasureError):
        measure.series_rc([0j], 1e6)
    with pytest.raises(measure.MeasureError):
        measure.series_rc([np.nan], 1e6)


def test_single_pole_known_amplifier():
    frequency = np.logspace(3, 8, 101)
    dc_gain, gbw = 2000.0, 120e6
    gain = dc_gain / (1 + 1j * frequency * dc_gain / gbw)
    found_gain, found_gbw = measure.single_pole(frequency, gain, 1e3, 2e6)
    assert found_gain == pytest.approx(dc_gain, rel=1e-3)
    assert found_gbw == pytest.approx(gbw, rel=1e-3)


def test_single_pole_refuses_an_inverted_gain():
    frequency = np.logspace(3, 8, 101)
    gain = -2000.0 / (1 + 1j * frequency * 2000 / 120e6)
    with pytest.raises(measure.MeasureError):
        measure.single_pole(frequency, gain, 1e3, 2e6)


def test_single_pole_refuses_a_frequency_outside_the_sweep():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError):
        measure.single_pole(frequency, 100 / (1 + 1j * frequency / 1e5), 1e3, 2e6)


def test_two_pole_known_amplifier():
    frequency = np.logspace(3, 8, 101)
    # A zero in each half-plane
    for zero in (55e6, -300e6):
        known = (310.0, 111e6, 33e6, zero)
        found = measure.two_pole(frequency, measure.two_pole_gain(frequency, *known), 1e3, 20e6)
        assert found == pytest.approx(known, rel=1e-4)


def test_two_pole_gain_by_hand():
    # A0 = 1000, GBW = 100 MHz, pole 50 MHz, zero -200 MHz at 10 MHz
    s = 1j * 10e6
    expected = 1000 * (1 - s / 200e6) / ((1 + s * 1000 / 100e6) * (1 + s / 50e6))
    assert measure.two_pole_gain([10e6], 1000, 100e6, 50e6, -200e6)[0] == pytest.approx(expected, rel=1e-12)


def test_two_pole_refuses_a_third_pole_or_a_garbled_response():
    frequency = np.logspace(3, 8, 101)
    gain = measure.two_pole_gain(frequency, 310.0, 111e6, 33e6, 55e6)
    with pytest.raises(measure.MeasureError):
        measure.two_pole(frequency, gain / (1 + 1j * frequency / 5e6), 1e3, 20e6)
    with pytest.raises(measure.MeasureError):
        measure.two_pole(frequency, -gain, 1e3, 20e6)
    garbled = gain.copy()
    garbled[40] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.two_pole(frequency, garbled, 1e3, 20e6)
    with pytest.raises(measure.MeasureError):
        measure.two_pole(frequency, gain[:-1], 1e3, 20e6)
    with pytest.raises(measure.MeasureError):
        measure.two_pole(frequency, gain, 1e3, 200e6)


def test_strobe_samples_of_a_known_search():
    supply = 1.2
    time = np.linspace(0, 1e-6, 10001)
    # Three strobes at 0.2, 0.5 and 0.8 us, at codes 3, 24 and 12
    strobe = np.zeros(time.size)
    for edge in (0.2e-6, 0.5e-6, 0.8e-6):
        strobe[(time >= edge) & (time < edge + 50e-9)] = supply
    codes = np.select([time < 0.3e-6, time < 0.6e-6], [3, 24], 12)
    bits = [supply * (codes >> bit & 1) for bit in range(4, -1, -1)]
    signal = 0.25 * time / 1e-6
    samples = measure.strobe_samples(time, strobe, signal, bits, supply)
    assert [code for code, _ in samples] == [3, 24, 12]
    # The rising edge lies halfway between the last low point and the first high one
    assert [value for _, value in samples] == pytest.approx([0.25 * (t - 0.05e-9) / 1e-6 for t in (0.2e-6, 0.5e-6, 0.8e-6)],
                                                            rel=1e-6)


def test_strobe_samples_refuse_a_missing_strobe_or_a_garbled_code():
    supply = 1.2
    time = np.linspace(0, 1e-6, 101)
    strobe = np.where(time > 0.5e-6, supply, 0.0)
    bits = [np.zeros(101)] * 5
    with pytest.raises(measure.MeasureError):
        measure.strobe_samples(time, np.zeros(101), time, bits, supply)
    with pytest.raises(measure.MeasureError):
        measure.strobe_samples(time, strobe, time, bits[:4] + [np.full(101, supply / 2)], supply)
    with pytest.raises(measure.MeasureError):
        measure.strobe_samples(time, strobe, np.full(101, np.nan), bits, supply)


def test_last_at_code_and_its_fallback():
    samples = [(12, 0.20), (13, 0.26), (12, 0.21), (14, 0.30)]
    assert measure.last_at_code(samples, 12) == (12, 0.21)
    assert measure.last_at_code(samples[::-1], 12) == (12, 0.20)
    assert measure.last_at_code(samples, 9) == (14, 0.30)
    with pytest.raises(measure.MeasureError):
        measure.last_at_code([], 12)


def test_charge_of_a_known_pulse():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where((time >= 20e-9) & (time <= 82.5e-9), 38e-6, 0.0)
    assert measure.charge(time, current, 0, 100e-9) == pytest.approx(38e-6 * 62.5e-9, rel=1e-2)
    assert measure.charge(time, -current, 0, 100e-9) == pytest.approx(-38e-6 * 62.5e-9, rel=1e-2)


def test_charge_outside_the_run_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.charge(time, np.ones(11), 0, 200e-9)
    with pytest.raises(measure.MeasureError):
        measure.charge(time, np.ones(10), 0, 50e-9)


def test_value_at_a_known_instant():
    time = np.linspace(0, 100e-9, 101)
    assert measure.value_at(time, 2 * time / 100e-9, 25e-9) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        measure.value_at(time, time, 150e-9)
    with pytest.raises(measure.MeasureError):
        measure.value_at(time, time[:-1], 50e-9)


def test_first_rise_of_a_delayed_edge():
    time = np.linspace(0, 40e-9, 4001)
    signal = np.where(time > 21.5e-9, 1.2, 0.0) + np.where(time > 5e-9, 1.2, 0.0) * (time < 8e-9)
    # The pulse at 5 ns lies before the instant asked for
    assert measure.first_rise(time, signal, 0.6, 10e-9) == pytest.approx(21.5e-9, abs=2e-11)
    assert measure.first_rise(time, signal, 0.6, 0.0) == pytest.approx(5e-9, abs=2e-11)


def test_first_rise_ignores_a_falling_edge_and_needs_data():
    time = np.linspace(0, 40e-9, 401)
    falling = np.where(time > 20e-9, 0.0, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, falling, 0.6, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, np.full(401, np.nan), 0.6, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, falling[:-1], 0.6, 10e-9)


def test_common_mode_shift_takes_the_largest_move_in_either_direction():
    centre = [0.1e-3, -0.2e-3, 0.0]
    assert measure.common_mode_shift(centre, [[0.3e-3, -0.2e-3, 0.0], [0.1e-3, -0.9e-3, 0.0]]) \
        == pytest.approx(0.7e-3)
    assert measure.common_mode_shift(centre, [[0.1e-3, -0.9e-3, 0.0], [0.3e-3, -0.2e-3, 0.0]]) \
        == pytest.approx(0.7e-3)
    assert measure.common_mode_shift(centre, [[0.1e-3, -0.2e-3, 1.4e-3]]) == pytest.approx(1.4e-3)


def test_common_mode_shift_needs_matching_sets():
    with pytest.raises(measure.MeasureError):
        measure.common_mode_shift([0.0, 0.0, 0.0], [[0.0, 0.0]])
    with pytest.raises(measure.MeasureError):
        measure.common_mode_shift([0.0, 0.0, 0.0], [])
    with pytest.raises(measure.MeasureError):
        measure.common_mode_shift([0.0, np.nan, 0.0], [[0.0, 0.0, 0.0]])


def test_decision_from_both_outputs():
    assert measure.decision(1.2, 0.0, 1.2) == 1
    assert measure.decision(0.01, 1.15, 1.2) == 0
    with pytest.raises(measure.MeasureError):
        measure.decision(1.2, 1.2, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.decision(0.0, 0.0, 1.2)
    with pytest.raises(measure.MeasureError):
        measure.decision(0.6, 0.0, 1.2)


def test_bracket_threshold_of_a_search():
    levels = [-4e-3, 4e-3, 0.0, -2e-3, -1e-3, -1.5e-3]
    decisions = [0, 1, 1, 0, 1, 1]
    assert measure.bracket_threshold(levels, decisions) == pytest.approx(-1.75e-3)
    # The same strobes in another order
    assert measure.bracket_threshold(levels[::-1], decisions[::-1]) == pytest.approx(-1.75e-3)
    assert measure.bracket_threshold([3e-3, -1e-3], [1, 0]) == pytest.approx(1e-3)


def test_bracket_threshold_refuses_a_crossed_or_open_search():
    with pytest.raises(measure.MeasureError):
        measure.bracket_threshold([-1e-3, 1e-3, 0.5e-3], [0, 1, 0.5])
    with pytest.raises(measure.MeasureError):
        measure.bracket_threshold([-1e-3, 1e-3, 0.0], [1, 0, 1])
    with pytest.raises(measure.MeasureError):
        measure.bracket_threshold([-1e-3, 1e-3], [1, 1])
    with pytest.raises(measure.MeasureError):
        measure.bracket_threshold([-1e-3, np.nan], [0, 1])
    with pytest.raises(measure.MeasureError):
        measure.bracket_threshold([-1e-3], [0, 1])


# Decks and readers of the model bench

def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


BENCH = load_bench()
DECK_FILES = types.SimpleNamespace(header="header.spice", netlist="cells.spice")


def ac_raw(path, frequency, currents):
    rows = [[complex(frequency)] + list(currents.values())]
    names = [("frequency", "frequency grid=3")] + [(name, "current") for name in currents]
    path.write_text(plot_text("model bench", "AC Analysis", names, rows, True))


def test_string_switches_in_every_mode():
    assert [BENCH.switches(mode) for mode in model.MODES] == ["hi lo lo", "lo lo hi", "lo hi lo", "lo lo lo"]
    deck = BENCH.resistor_deck(DECK_FILES)
    assert "Xrstring_in_2 top b_rstring_in_2 lo hi lo 0 rstring_in" in deck
    assert "Xrstring_3 top b_rstring_3 lo lo lo 0 rstring" in deck
    assert "XSreplica_input top sip_replica_input hi lo lo 0 rstring" in deck


def test_sections_in_the_decks():
    deck = BENCH.bank_deck(DECK_FILES)
    # Code 4: LOW high, L2 high, LOWN low
    assert "Xsection_c1_4 drive o_section_c1_4 hi lo lo hi lo lo lo hi hi lo hi hi 0 capsection_c1" in deck
    assert deck.count("capsection_c3") == len(BENCH.MEASURED_CODES)
    assert f"ac lin 1 {BENCH.SECTION_FREQUENCY} {BENCH.SECTION_FREQUENCY}\nwrite sections.raw" in deck
    idle = "lo lo lo lo lo lo hi hi hi hi hi hi 0 capsection_c2"
    assert f"XQp cm outp {idle}" in BENCH.opamp_deck(DECK_FILES, 12)
    assert f"XLn inn kn {idle}" in BENCH.virtual_ground_deck(DECK_FILES, 12)
    assert f"VDRIVE dec 10 {BENCH.NOISE_FREQUENCY} " in BENCH.opamp_deck(DECK_FILES, 12)
    assert BENCH.NOISE_FREQUENCY <= model.LOW_REFERENCE_HZ


def test_resistors_of_every_mode(tmp_path):
    known = {f"rstring_{mode}": 10e3 * (1 + mode) for mode in model.MODES}
    known.update({f"rstring_in_{mode}": 5e3 * (1 + mode) for mode in model.MODES})
    known.update({"replica_input": 10.01e3, "replica_ground": 10.14e3})
    currents = {f"i(v{name})": BENCH.STEP / value for name, value in known.items()}
    raw = tmp_path / "resistors.raw"
    rows = [[currents[name] for name in currents]]
    raw.write_text(plot_text("model bench", "Operating Point", [(name, "current") for name in currents], rows, False))
    assert BENCH.read_resistors(tmp_path) == pytest.approx(known, rel=1e-9)

    # A missing mode or a current the wrong way round fails
    del currents["i(vrstring_3)"]
    raw.write_text(plot_text("model bench", "Operating Point", [(name, "current") for name in currents],
                             [list(currents.values())], False))
    with pytest.raises(rawfile.RawFileError):
        BENCH.read_resistors(tmp_path)
    currents["i(vrstring_3)"] = -BENCH.STEP / 40e3
    raw.write_text(plot_text("model bench", "Operating Point", [(name, "current") for name in currents],
                             [list(currents.values())], False))
    with pytest.raises(SimulationError):
        BENCH.read_resistors(tmp_path)


def test_banks_and_sections_at_their_own_frequencies(tmp_path):
    def branch(capacitance, resistance, frequency):
        return 1 / (resistance + 1 / (2j * np.pi * frequency * capacitance))

    # A fixed branch and five binary units, each unit leaving a small capacitance when off
    def admittance(code, scale, frequency):
        total = branch(scale * 7e-12, 150.0 / scale, frequency)
        for bit in range(5):
            unit = scale * 0.2e-12 * 2 ** bit
            total += branch(unit, 900.0 / scale, frequency) if code >> bit & 1 else 2j * np.pi * frequency * 1e-3 * unit
        return total

    def currents(prefix, names, scale, frequency):
        return {f"i(v{prefix}{bank}_{code})": admittance(code, scale * (1 + model.BANKS.index(bank)), frequency)
                for bank in names for code in BENCH.MEASURED_CODES}

    banks = currents("", model.BANKS, 1, BENCH.BANK_FREQUENCY)
    sections = currents("section_", model.SECTIONS, 11, BENCH.SECTION_FREQUENCY)
    ac_raw(tmp_path / "banks.raw", BENCH.BANK_FREQUENCY, banks)
    ac_raw(tmp_path / "sections.raw", BENCH.SECTION_FREQUENCY, sections)
    found_banks, found_sections = BENCH.read_banks(tmp_path)
    assert sorted(found_banks) == sorted(model.BANKS) and sorted(found_sections) == sorted(model.SECTIONS)

    # Every code from the codes measured, the sections at 100 kHz
    for code in (0, 9, 31):
        expected = measure.series_rc([admittance(code, 3, BENCH.BANK_FREQUENCY)], BENCH.BANK_FREQUENCY)
        assert (found_banks["c3"][0][code], found_banks["c3"][1][code]) == pytest.approx(
            (expected[0][0], expected[1][0]), rel=1e-9)
        expected = measure.series_rc([admittance(code, 22, BENCH.SECTION_FREQUENCY)], BENCH.SECTION_FREQUENCY)
        assert (found_sections["c2"][0][code], found_sections["c2"][1][code]) == pytest.approx(
            (expected[0][0], expected[1][0]), rel=1e-9)
    assert found_sections["c1"][0][0] == pytest.approx(11 * 7e-12, rel=1e-3)
    assert found_sections["c1"][1][0] == pytest.approx(150.0 / 11, rel=5e-3)

    # A section left out fails
    del sections["i(vsection_c3_16)"]
    ac_raw(tmp_path / "sections.raw", BENCH.SECTION_FREQUENCY, sections)
    with pytest.raises(rawfile.RawFileError):
        BENCH.read_banks(tmp_path)


def test_mode_difference_takes_the_largest_in_both_orders():
    first = [(12, 0.250), (13, 0.240), (14, 0.230)]
    second = [(12, 0.251), (13, 0.237), (14, 0.230)]
    for a, b in ((first, second), (second, first)):
        difference, compared = measure.mode_difference(a, b)
        assert difference == pytest.approx(0.003)
        assert compared == 3


def test_mode_difference_stops_at_the_first_other_code():
    difference, compared = measure.mode_difference([(12, 0.25), (13, 0.24), (15, 0.10)],
                                                   [(12, 0.25), (13, 0.24), (14, 0.30)])
    assert compared == 2
    assert difference == pytest.approx(0.0)


def test_mode_difference_needs_a_common_start():
    with pytest.raises(measure.MeasureError):
        measure.mode_difference([(12, 0.25)], [(13, 0.25)])
    with pytest.raises(measure.MeasureError):
        measure.mode_difference([], [(13, 0.25)])
