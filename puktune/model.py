"""Filter and tuning model"""

import dataclasses
import json
import pathlib

import numpy as np
from scipy import linalg, optimize, signal

from puktune import measure

BOLTZMANN = 1.380649e-23
CODES = 32
# Modes by MODE[1:0]
NOMINAL_CUTOFF = {0: 2.1e6, 1: 760e3, 2: 100e3, 3: 13e3}
MODE_NAMES = {0: "2m1", 1: "760k", 2: "100k", 3: "13k"}
MODES = tuple(NOMINAL_CUTOFF)
# In the low modes each filter bank has its section in parallel, and the passband is read from 1 kHz
LOW_MODES = (2, 3)
LOW_REFERENCE_HZ = 1e3
# The filter's banks, and the replica's own copy of c2, half a unit smaller
BANKS = ("c1", "c2", "c3", "rep")
REPLICA_BANK = "rep"
SECTIONS = ("c1", "c2", "c3")
TYPICAL = pathlib.Path(__file__).resolve().parent / "parameters_tt.json"

# Differential references
VREF = 0.4
# REFM is placed so that the search against the replica's half-unit-smaller bank rounds to
# the nearest code, and REFL and REFH move with it
REFL = 0.2362
REFH = 0.2664
REFM = 0.2522
CLOCK_PERIOD = 62.5e-9

# Search of tune_ctrl
SETTLE_CYCLES = 16
CYCLES_PER_MEASUREMENT = 3
COARSE_START = 1
FINE_MIDDLE = 0b100

# Leapfrog ladder: each integrator's bank and its inputs (source, sign, resistor)
# An input of sign -1 enters with its wires crossed. "in" is the filter input.
LADDER = (
    ("c1", (("in", -1, "input"), (0, 1, "string"), (1, 1, "string"))),
    ("c2", ((0, -1, "string"), (2, 1, "string"))),
    ("c3", ((1, -1, "string"), (3, 1, "string"))),
    ("c2", ((2, -1, "string"), (4, 1, "string"))),
    ("c1", ((3, -1, "string"), (4, 1, "string"))),
)


class ModelError(ValueError):
    """Parameters that the model cannot use."""


def ladder_prototype(order=5, ripple_db=0.5):
    """Element values g1..gn of the doubly terminated ladder, by continued fraction of its input impedance."""
    zeros, poles, gain = signal.cheb1ap(order, ripple_db)
    denominator = np.real(np.poly(poles))

    # Reflection zeros: 1 - H(s)H(-s) = A(s)A(-s) - k^2 over A(s)A(-s)
    mirrored = denominator * (-1.0) ** np.arange(order, -1, -1)
    product = np.polymul(denominator, mirrored)
    product[-1] -= gain ** 2
    roots = np.roots(product)

    # Take one of each double root on the imaginary axis
    axis = np.sort(np.imag(roots))
    reflection = np.real(np.poly(1j * axis[::2])) * denominator[0]

    # Expand the input impedance (A + B)/(A - B) as a continued fraction
    upper, lower = np.polyadd(denominator, reflection), np.polysub(denominator, reflection)
    upper, lower = np.trim_zeros(upper, "f"), np.trim_zeros(lower, "f")
    if upper.size < lower.size:
        upper, lower = lower, upper
    values = []
    for _ in range(order):
        quotient, remainder = np.polydiv(upper, lower)
        values.append(float(quotient[0]))
        remainder = np.trim_zeros(np.where(np.abs(remainder) < 1e-9 * np.max(np.abs(upper)), 0, remainder), "f")
        upper, lower = lower, remainder
    return np.array(values)


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Block figures at one corner, from the model bench's block simulations."""

    corner: str
    temperature: float
    string: dict              # filter resistor R per mode, ohm
    input_string: dict        # input resistor R/2 per mode, ohm
    replica_input: float      # replica's reference string and input switch, ohm
    replica_ground: float     # replica's second string and its switch, ohm
    window_charge: float      # differential charge through the input switch beyond VREF T / R, C
    banks: dict               # per bank: capacitance and series resistance at each code
    sections: dict            # per filter bank: its low-mode section's capacitance and series resistance at each code
    opamp_gain: float         # DC gain, V/V
    opamp_gbw: float          # gain-bandwidth, Hz
    opamp_pole: float         # second pole, Hz
    opamp_zero: float         # zero of the Miller nulling resistor, Hz, negative in the right half-plane
    virtual_ground_capacitance: float  # op-amp input, strings, bank and idle section at each virtual ground, F
    opamp_noise: dict         # input-referred density, V/rtHz, against frequency from 1 kHz or below
    cmp_offsets: tuple        # threshold less reference of the REFL, REFH and REFM comparators, V
    source: str = ""

    def __post_init__(self):
        for mode in MODES:
            if not (self.string.get(mode, 0) > 0 and self.input_string.get(mode, 0) > 0):
                raise ModelError(f"resistance of mode {mode} must be positive")
        for kind, tables, names in (("bank", self.banks, BANKS), ("section", self.sections, SECTIONS)):
            for name in names:
                if name not in tables:
                    raise ModelError(f"{kind} {name} is missing")
                capacitance, series = tables[name]
                if len(capacitance) != CODES or len(series) != CODES:
                    raise ModelError(f"{kind} {name} needs {CODES} codes")
                if not (np.all(np.diff(capacitance) > 0) and np.all(np.asarray(capacitance) > 0)):
                    raise ModelError(f"{kind} {name} capacitance must rise with the code")
                if not np.all(np.asarray(series) >= 0):
                    raise ModelError(f"{kind} {name} series resistance must not be negative")
        if not (self.opamp_gain > 1 and self.opamp_gbw > 0 and self.opamp_pole > 0 and self.replica_input > 0
                and self.replica_ground > 0):
            raise ModelError("op-amp and replica figures must be positive")
        if self.opamp_zero == 0 or np.isnan(self.opamp_zero):
            raise ModelError("the op-amp's zero needs a frequency")
        if not self.virtual_ground_capacitance >= 0:
            raise ModelError("the virtual-ground capacitance must not be negative")
        if len(self.cmp_offsets) != 3:
            raise ModelError("three comparator offsets are needed")
        frequency = np.asarray(self.opamp_noise["frequency"], dtype=float)
        density = np.asarray(self.opamp_noise["density"], dtype=float)
        if not (frequency.size >= 2 and frequency.size == density.size and np.all(np.diff(frequency) > 0)
                and np.all(density >= 0)):
            raise ModelError("the op-amp noise needs a density at each of two or more rising frequencies")
        if frequency[0] > LOW_REFERENCE_HZ:
            raise ModelError(f"the op-amp noise starts at {frequency[0]:g} Hz, above the low modes' "
                             f"{LOW_REFERENCE_HZ:g} Hz")

    def scaled(self, r_scale, c_scale):
        """Every resistance times r_scale and every capacitance times c_scale.

        The constant-gm bias, the MIM Miller capacitor, the rppd nulling resistor and the MIM bank on the output
        make the op-amp's frequencies follow 1/(R C). The window charge and the virtual-ground capacitance sit on
        gates, junctions and the strings' own capacitance, so they stay.
        """
        def scale(tables):
            return {name: ([c * c_scale for c in capacitance], [r * r_scale for r in series])
                    for name, (capacitance, series) in tables.items()}

        return dataclasses.replace(
            self,
            string={mode: value * r_scale for mode, value in self.string.items()},
            input_string={mode: value * r_scale for mode, value in self.input_string.items()},
            replica_input=self.replica_input * r_scale,
            replica_ground=self.replica_ground * r_scale,
            banks=scale(self.banks),
            sections=scale(self.sections),
            opamp_gbw=self.opamp_gbw / (r_scale * c_scale),
            opamp_pole=self.opamp_pole / (r_scale * c_scale),
            opamp_zero=self.opamp_zero / (r_scale * c_scale),
        )

    def to_json(self):
        data = dataclasses.asdict(self)
        data["string"] = {str(mode): value for mode, value in self.string.items()}
        data["input_string"] = {str(mode): value for mode, value in self.input_string.items()}
        for field in ("banks", "sections"):
            data[field] = {name: {"capacitance": list(c), "series_resistance": list(r)}
                           for name, (c, r) in getattr(self, field).items()}
        data["cmp_offsets"] = list(self.cmp_offsets)
        return json.dumps(data, indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
            data["string"] = {int(mode): float(value) for mode, value in data["string"].items()}
            data["input_string"] = {int(mode): float(value) for mode, value in data["input_string"].items()}
            for field in ("banks", "sections"):
                data[field] = {name: (list(map(float, table["capacitance"])),
                                      list(map(float, table["series_resistance"])))
                               for name, table in data[field].items()}
            data["opamp_noise"] = {"frequency": list(map(float, data["opamp_noise"]["frequency"])),
                                   "density": list(map(float, data["opamp_noise"]["density"]))}
            data["cmp_offsets"] = tuple(map(float, data["cmp_offsets"]))
            return cls(**data)
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise ModelError(f"parameters cannot be read: {error}") from error


# Scales of the figures that can lie near zero: a comparator offset against 1 mV, and the
# window charge against 10 fC, which moves VCOMP by about 1 mV on the replica's bank
OFFSET_SCALE = 1e-3
CHARGE_SCALE = 10e-15


def parameters_drift(fresh, committed):
    """Largest difference, in %, between two sets of parameters over every figure of the search and the filter.

    Figures are compared relative to the committed value, and offsets and the window charge
    relative to their scales.
    """
    def relative(new, old):
        return 0.0 if new == old else abs(new - old) / abs(old)

    try:
        differences = [relative(fresh.replica_input, committed.replica_input),
                       relative(fresh.replica_ground, committed.replica_ground),
                       abs(fresh.window_charge - committed.window_charge) / CHARGE_SCALE]
        for mode in MODES:
            differences += [relative(fresh.string[mode], committed.string[mode]),
                            relative(fresh.input_string[mode], committed.input_string[mode])]
        for field, names in (("banks", BANKS), ("sections", SECTIONS)):
            for name in names:
                for new, old in zip(getattr(fresh, field)[name], getattr(committed, field)[name], strict=True):
                    differences += [relative(a, b) for a, b in zip(new, old, strict=True)]
        for name in ("opamp_gain", "opamp_gbw", "opamp_pole", "opamp_zero", "virtual_ground_capacitance"):
            differences.append(relative(getattr(fresh, name), getattr(committed, name)))
        differences += [abs(a - b) / OFFSET_SCALE for a, b in zip(fresh.cmp_offsets, committed.cmp_offsets, strict=True)]
    except (KeyError, AttributeError, TypeError, ValueError, ZeroDivisionError) as error:
        raise ModelError(f"parameters cannot be compared: {error!r}") from error
    if not np.all(np.isfinite(differences)):
        raise ModelError("a figure of the parameters is not finite")
    return 100 * float(max(differences))


def typical():
    """Parameters at tt, from the committed run of the model bench."""
    return Parameters.from_json(TYPICAL.read_text())


# Op-amp and integrators

def opamp_gain(parameters, s):
    """Open-loop gain A0 (1 + s/wz) / ((1 + s A0/wt) (1 + s/wp2))."""
    p = parameters
    first = 1 + s * p.opamp_gain / (2 * np.pi * p.opamp_gbw)
    second = 1 + s / (2 * np.pi * p.opamp_pole)
    zero = 1 + s / (2 * np.pi * p.opamp_zero)
    return p.opamp_gain * zero / (first * second)


def check_mode(mode):
    if mode not in MODES:
        raise ModelError(f"mode {mode} is not one of {MODES}")


def band(mode):
    """Passband reference and noise band: from 10 kHz, or 1 kHz in the low modes, to the nominal cutoff."""
    check_mode(mode)
    return (LOW_REFERENCE_HZ if mode in LOW_MODES else measure.REFERENCE_HZ), NOMINAL_CUTOFF[mode]


def feedback_branches(parameters, mode, bank, code):
    """Capacitance and series resistance of the bank, and in the low modes of its section beside it."""
    tables = [parameters.banks[bank]]
    if mode in LOW_MODES:
        tables.append(parameters.sections[bank])
    return [(capacitance[code], series[code]) for capacitance, series in tables]


def branch_admittance(capacitance, series, s):
    """A capacitance in series with its phase-lead resistance."""
    return s * capacitance / (1 + s * series * capacitance)


def feedback_admittance(parameters, mode, bank, code, s):
    """Every feedback branch of an integrator in parallel."""
    return sum(branch_admittance(capacitance, series, s)
               for capacitance, series in feedback_branches(parameters, mode, bank, code))


def conductance(parameters, mode, kind):
    resistance = parameters.input_string[mode] if kind == "input" else parameters.string[mode]
    return 1 / resistance


def network(parameters, mode, code, frequency):
    """Nodal matrix of the five integrator outputs, input vector, and each integrator's figures.

    With the virtual ground at -vout/A, the currents into it give
    sum(g v_in) + vout (Y (1 + 1/A) + (G + s Cvg)/A) = 0.
    """
    check_mode(mode)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)[:, None, None]
    gain = opamp_gain(parameters, s[:, :, 0])
    count = len(LADDER)
    matrix = np.zeros((s.shape[0], count, count), dtype=complex)
    drive = np.zeros((s.shape[0], count), dtype=complex)
    total = np.zeros(count)
    admittance = np.zeros((s.shape[0], count), dtype=complex)

    # Sum the currents into each virtual ground
    for k, (bank, inputs) in enumerate(LADDER):
        for source, sign, kind in inputs:
            g = conductance(parameters, mode, kind)
            total[k] += g
            if source == "in":
                drive[:, k] = -sign * g
            else:
                matrix[:, k, source] += sign * g
        admittance[:, k] = feedback_admittance(parameters, mode, bank, code, s[:, 0, 0])
        shunt = total[k] + s[:, 0, 0] * parameters.virtual_ground_capacitance
        matrix[:, k, k] += admittance[:, k] * (1 + 1 / gain[:, 0]) + shunt / gain[:, 0]
    return matrix, drive, total, admittance


def response(parameters, mode, code, frequency):
    """Differential output over differential input."""
    matrix, drive, _, _ = network(parameters, mode, code, frequency)
    return np.linalg.solve(matrix, drive[..., None])[:, -1, 0]


def input_noise(parameters, mode, code, frequency):
    """Input-referred noise density, V/rtHz: resistors, series resistors of the feedback branches and op-amps."""
    frequency = np.asarray(frequency, dtype=float)
    table = parameters.opamp_noise["frequency"]
    if frequency.min() < table[0] or frequency.max() > table[-1]:
        raise ModelError(f"noise asked from {frequency.min():g} to {frequency.max():g} Hz, "
                         f"outside the op-amp's {table[0]:g} to {table[-1]:g} Hz")
    matrix, drive, total, admittance = network(parameters, mode, code, frequency)
    to_output = np.linalg.inv(matrix)[:, -1, :]
    gain = np.abs(np.sum(to_output * drive, axis=1))
    thermal = 4 * BOLTZMANN * (parameters.temperature + 273.15)
    s = 2j * np.pi * frequency

    # Both sides of each differential resistor
    resistors = 2 * thermal * total[None, :] * np.abs(to_output) ** 2
    lead = np.zeros(frequency.size)
    for k, (bank, _) in enumerate(LADDER):
        for capacitance, series in feedback_branches(parameters, mode, bank, code):
            lead += 2 * thermal * series * np.abs(to_output[:, k] * branch_admittance(capacitance, series, s)) ** 2
    density = np.interp(np.log10(frequency), np.log10(table), parameters.opamp_noise["density"])
    amplifiers = density[:, None] ** 2 * np.abs(to_output * (total[None, :] + admittance)) ** 2
    output = np.sum(resistors + amplifiers, axis=1) + lead
    return np.sqrt(output) / gain


def cutoff(parameters, mode, code):
    """First -3 dB frequency relative to the passband gain, at 10 kHz or in the low modes at 1 kHz."""
    start, nominal = band(mode)
    reference = 20 * np.log10(abs(response(parameters, mode, code, [start])[0]))

    def drop(frequency):
        return 20 * np.log10(abs(response(parameters, mode, code, [frequency])[0])) - reference + 3.0

    # Bracket the first crossing on a coarse grid, then refine it
    grid = nominal * np.logspace(np.log10(0.3), np.log10(3.0), 121)
    levels = 20 * np.log10(np.abs(response(parameters, mode, code, grid))) - reference + 3.0
    below = np.nonzero(levels < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"no -3 dB crossing between {grid[0]:g} and {grid[-1]:g} Hz")
    index = below[0]
    return float(optimize.brentq(drop, grid[index - 1], grid[index], xtol=1e-3))


def figures(parameters, mode, code):
    """Cutoff, ripple, attenuation and input noise at one code, measured as the tune bench measures them."""
    start, nominal = band(mode)
    frequency = np.logspace(3, 8, 2001)
    gain = measure.gain_db(response(parameters, mode, code, frequency))
    fc = cutoff(parameters, mode, code)
    noise_band = np.logspace(np.log10(start), np.log10(nominal), 400)
    return {
        "fc_hz": fc,
        "ripple_db": measure.ripple_db(frequency, gain, fc, start_hz=start),
        "atten_db": measure.attenuation_db(frequency, gain, nominal, reference_hz=start),
        "noise_v": measure.noise_average(noise_band, input_noise(parameters, mode, code, noise_band), start, nominal),
    }


# Replica

class Replica:
    """Replica integrator over one measurement, with its op-amp, offsets and second string.

    The replica has no section and its strings stay in the 2.1 MHz state. Its second string
    follows S1, so the 760 kHz and both low modes search alike.
    """

    def __init__(self, parameters, mode, cmp_offsets=(0.0, 0.0, 0.0), opamp_offset=0.0):
        check_mode(mode)
        self.parameters = parameters
        self.mode = mode
        self.cmp_offsets = tuple(a + b for a, b in zip(parameters.cmp_offsets, cmp_offsets))
        self.opamp_offset = opamp_offset
        self._cache = {}

    def _output(self):
        """Row that gives the op-amp output y from [vc, u, w, 1].

        The op-amp's first pole acts on u and its second pole on w, and y = k u + (1 - k) w
        with k = wp2/wz gives its zero.
        """
        share_zero = self.parameters.opamp_pole / self.parameters.opamp_zero
        return np.array([0, share_zero, 1 - share_zero, 0])

    def _phase(self, state, duration, input_on, code):
        """Advance [vc, u, w, 1] through one phase with the input string on or off."""
        p = self.parameters
        capacitance = p.banks[REPLICA_BANK][0][code]
        series = p.banks[REPLICA_BANK][1][code]
        g_input = 1 / p.replica_input if input_on else 0.0
        g_ground = 1 / p.replica_ground if self.mode == 0 else 0.0
        g_total = g_input + g_ground
        gain = p.opamp_gain
        tau_first = gain / (2 * np.pi * p.opamp_gbw)
        tau_second = 1 / (2 * np.pi * p.opamp_pole)
        y_state = self._output()

        # The virtual ground follows from the feedback branch:
        # v (1 + Rs G) = y + vc + Rs G_in VREF
        share = 1 / (1 + series * g_total)
        v_state = share * (y_state + np.array([1, 0, 0, series * g_input * VREF]))
        error = v_state - np.array([0, 0, 0, self.opamp_offset])

        # Rows of d[vc, u, w, 1]/dt
        vc_row = (np.array([0, 0, 0, g_input * VREF]) - g_total * v_state) / capacitance
        u_row = (-gain * error - np.array([0, 1, 0, 0])) / tau_first
        w_row = np.array([0, 1, -1, 0]) / tau_second
        system = np.array([vc_row, u_row, w_row, np.zeros(4)])
        return linalg.expm(system * duration) @ state

    def vcomp(self, code):
        """Differential replica output at the strobe, half a period into HOLD."""
        if not 0 <= code < CODES:
            raise ModelError(f"code {code} is outside 0 to {CODES - 1}")
        if code not in self._cache:
            gain = self.parameters.opamp_gain
            # Unity gain in RESET, with the capacitors' output plates at VCM
            settled = gain * self.opamp_offset / (1 + gain)
            # Charge through the input switches beyond VREF T / R, counted at the start of INTEGRATE
            extra = self.parameters.window_charge / self.parameters.banks[REPLICA_BANK][0][code]
            state = np.array([settled + extra, settled, settled, 1.0])
            state = self._phase(state, CLOCK_PERIOD, True, code)
            state = self._phase(state, CLOCK_PERIOD / 2, False, code)
            self._cache[code] = float(-self._output() @ state)
        return self._cache[code]

    def decisions(self, code):
        """REFL, REFH and REFM comparator decisions, 1 where VCOMP is above the threshold."""
        value = self.vcomp(code)
        low, high, middle = self.cmp_offsets
        return (int(value > REFL + low), int(value > REFH + high), int(value > REFM + middle))


@dataclasses.dataclass
class SearchResult:
    code: int
    cycles: int
    measurements: list


def search(replica):
    """The coarse window search, reversal check and fine binary search of tune_ctrl."""
    coarse, coarse_low, fine, fine_bit = COARSE_START, 0, FINE_MIDDLE, 0b100
    phase, direction = "coarse", None
    measurements = []
    while True:
        code = coarse * 8 + fine
        dec_l, dec_h, dec_m = replica.decisions(code)
        measurements.append(code)
        if phase == "coarse":
            if dec_h:
                if direction == "down":
                    phase, coarse_low, coarse, fine = "check", coarse, coarse + 1, 0
                elif coarse == 3:
                    phase, fine = "fine", FINE_MIDDLE
                else:
                    direction, coarse = "up", coarse + 1
            elif not dec_l:
                if direction == "up":
                    phase, coarse_low, fine = "check", coarse - 1, 0
                elif coarse == 0:
                    phase, fine = "fine", FINE_MIDDLE
                else:
                    direction, coarse = "down", coarse - 1
            else:
                phase, fine = "fine", FINE_MIDDLE
        elif phase == "check":
            phase, fine = "fine", FINE_MIDDLE
            if not dec_m:
                coarse = coarse_low
        else:
            kept = fine if dec_m else fine & ~fine_bit
            last = fine_bit == 1
            fine_bit >>= 1
            fine = kept | fine_bit
            if last:
                return SearchResult(coarse * 8 + fine, SETTLE_CYCLES + CYCLES_PER_MEASUREMENT * len(measurements),
                                    measurements)


def exhaustive_code(replica):
    """The largest code whose VCOMP is above REFM, as comparing every code would keep."""
    above = [code for code in range(CODES) if replica.decisions(code)[2]]
    return max(above) if above else 0


def nearest_code(parameters, mode):
    """The code whose modelled cutoff is nearest the nominal."""
    estimate = exhaustive_code(Replica(parameters, mode))
    candidates = range(max(estimate - 2, 0), min(estimate + 3, CODES))
    errors = {code: abs(cutoff(parameters, mode, code) / NOMINAL_CUTOFF[mode] - 1) for code in candidates}
    best = min(errors, key=errors.get)
    if best in (candidates[0], candidates[-1]) and best not in (0, CODES - 1):
        raise ModelError(f"the nearest code {best} lies at the edge of the codes tried around {estimate}")
    return best


def tuned(parameters, mode, cmp_offsets=(0.0, 0.0, 0.0), opamp_offset=0.0):
    """Tuned code and the filter's figures at that code."""
    result = search(Replica(parameters, mode, cmp_offsets, opamp_offset))
    return result, figures(parameters, mode, result.code)
