#!/usr/bin/env python3
"""Model parameters and the model against the transistors"""

import os
import pathlib
import subprocess
import sys
import time

# One thread, as every ngspice run
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import tune  # noqa: E402
from puktune import measure, model, rawfile  # noqa: E402
from puktune.simulate import ROOT, SimulationError, run  # noqa: E402

VCM = 0.35
STEP = 0.01
BANK_FREQUENCY = 2e6
# Sections work in the low modes alone, so they are measured at the 100 kHz cutoff
SECTION_FREQUENCY = 100e3
# Codes measured in each bank and section: zero and each bit alone. Their branches meet only at
# the two driven plates, so any code's admittance is that of code 0 and the step of each bit set.
MEASURED_CODES = (0, 1, 2, 4, 8, 16)
# The op-amp's fit runs from its DC gain to ten times the 2.1 MHz cutoff
GAIN_FREQUENCY = 1e3
FIT_FREQUENCY = 20e6
# The noise reaches a decade below the low modes' band, for the op-amps' flicker noise
NOISE_FREQUENCY = 100
# INT2's output load besides its own bank: the strings to INT1 and INT3
LOAD_STRING = 10e3
# INT2's wire load at each virtual ground, as in the filter, and the frequency of its capacitance
VIRTUAL_GROUND_WIRE = 20e-15
VIRTUAL_GROUND_FREQUENCY = 2.1e6
# Comparator threshold search about each comparator's own reference
COMPARATOR_SPAN = 8e-3
COMPARATOR_HALVINGS = 8
COMPARATOR_RESET = 5e-9
DECISION_WAIT = 10e-9
# Gear integration damps the latch's regeneration, which is far faster than the step limit, and
# can hold it balanced for the whole strobe. Timepoints every 50 ps for 3 ns after the strobe
# resolve it.
REGENERATION_STEP = 50e-12
REGENERATION_TIME = 3e-9
KICK_WINDOW = 10e-9
EDGE = 100e-12
WINDOW_START = 20e-9
REPLICA_RESET = 250e-9
REPLICA_CODE = 16
COMPARATORS = (("l", model.REFL), ("h", model.REFH), ("m", model.REFM))


def includes(environment):
    return f".include {environment.header}\n.include {environment.netlist}"


def opamp_start():
    """Shunt and nodesets of the op-amp decks, at the values that the core and the comparator deck start from.

    Without them the op-amp decks met a singular matrix in the CMFB's rppd at tt, and needed
    source stepping at ss_cold.
    """
    nets = {"dp": 0.355, "dn": 0.355, "qp": 0.355, "qn": 0.355, "vcms": 0.355, "tail": 0.78, "xp": 0.43, "xn": 0.43,
            "zp": 0.43, "zn": 0.43, "vcmc": 0.41, "cmt": 0.84, "vbl": 0.38, "cmd": 0.41}
    values = " ".join(f"v(xa.{net})={value}" for net, value in nets.items())
    return "\n".join([
        ".option rshunt=1e12",
        f".nodeset {values}",
        f".nodeset v(inp)={VCM} v(inn)={VCM} v(outp)={VCM} v(outn)={VCM}",
        ".nodeset v(ib)=0.65 v(xbias.cg)=0.21 v(xbias.cr)=0.67 v(xbias.cd)=0.4",
    ])


def static_levels():
    """Logic levels and VCM for the static block decks."""
    return f"VHI hi 0 {{vdd}}\nVLO lo 0 0\nVCM cm 0 {VCM}"


def bits(code):
    return " ".join("hi" if code >> bit & 1 else "lo" for bit in range(5))


def inverse_bits(code):
    return " ".join("lo" if code >> bit & 1 else "hi" for bit in range(5))


def switches(mode):
    """S1, S2 and S3 of the strings in one mode."""
    return " ".join("hi" if tune.MODE_CONTROLS[mode][name] else "lo" for name in ("s1", "s2", "s3"))


def idle_section():
    """LOW, L0 to L4, LOWN and L0N to L4N of a section outside the low modes."""
    return " ".join(["lo"] * 6 + ["hi"] * 6)


def resistor_deck(environment):
    """Each string at VCM with 10 mV across, in every mode."""
    lines = []
    for cell in ("rstring", "rstring_in"):
        for mode in model.MODES:
            name = f"{cell}_{mode}"
            lines += [f"X{name} top b_{name} {switches(mode)} 0 {cell}", f"V{name} b_{name} cm 0"]

    # Replica paths, strings in the 2.1 MHz state: reference string and input switch, second string and its switch
    for name, reference, ground in (("replica_input", "top", "cm"), ("replica_ground", "cm", "top")):
        lines += [
            f"XS{name} {reference} sip_{name} {switches(0)} 0 rstring",
            f"XSN{name} {reference} sin_{name} {switches(0)} 0 rstring",
            f"XG{name} {ground} gsp_{name} {switches(0)} 0 rstring",
            f"XGN{name} {ground} gsn_{name} {switches(0)} 0 rstring",
            f"XW{name} 0 lo hi hi lo hi sip_{name} sin_{name} vgp_{name} vgn_{name} cm cm cm cm gsp_{name} gsn_{name} cm "
            "tuneswitch",
            f"V{name} vgp_{name} cm 0",
            f"VN{name} vgn_{name} cm 0",
        ]
    currents = " ".join(f"i(v{cell}_{mode})" for cell in ("rstring", "rstring_in") for mode in model.MODES)
    return f"""* puktune model: string resistance
{includes(environment)}
.option klu
{static_levels()}
VTOP top 0 {VCM + STEP}
{chr(10).join(lines)}

.control
set filetype=ascii
op
write resistors.raw {currents} i(vreplica_input) i(vreplica_ground)
.endc
.end
"""


def window_deck(environment):
    """Charge through the replica's input switches over one measurement, virtual grounds held at VCM."""
    start = WINDOW_START
    stop = start + model.CLOCK_PERIOD
    edge = 100e-12
    half = model.VREF / 2
    return f"""* puktune model: integration window
{includes(environment)}
.option method=gear klu
VDD vdd 0 {{vdd}}
VLO lo 0 0
VCM cm 0 {VCM}
VREFP refp_src 0 {VCM + half}
RREFP refp_src refp 10
VREFN refn_src 0 {VCM - half}
RREFN refn_src refn 10
XTIE enr vdd 0 sg13g2_tiehi

* Input phase through the core's buffer, with the logic's 100 ps edges
VPHI phi_src 0 PWL(0 0 {start} 0 {start + edge} {{vdd}} {stop} {{vdd}} {stop + edge} 0)
XPHI phi phi_src vdd 0 sg13g2_buf_4
XPHIN phin phi_src phi vdd 0 sg13g2_nor2_2

* Reference and second strings in the 2.1 MHz state, switches in INTEGRATE and HOLD
XRSP refp sip enr lo lo 0 rstring
XRSN refn sin enr lo lo 0 rstring
XRGP cm gsp enr lo lo 0 rstring
XRGN cm gsn enr lo lo 0 rstring
XSW 0 lo vdd phi phin vdd sip sin vgp vgn cm cm cm cm gsp gsn cm tuneswitch
VGP vgp cm 0
VGN vgn cm 0

.control
set filetype=ascii
tran 10p {stop + model.CLOCK_PERIOD / 2} 0 50p
write window.raw i(vgp) i(vgn)
.endc
.end
"""


def replica_deck(environment, code=REPLICA_CODE):
    """The replica through one measurement, for its offset at the end of RESET and its output common mode at the strobe."""
    period = model.CLOCK_PERIOD
    reset_end = REPLICA_RESET
    edge = 100e-12
    half = model.VREF / 2
    phases = {
        "phr": f"0 {{vdd}} {reset_end} {{vdd}} {reset_end + edge} 0",
        "phi": f"0 0 {reset_end} 0 {reset_end + edge} {{vdd}} {reset_end + period} {{vdd}} {reset_end + period + edge} 0",
    }
    return f"""* puktune model: replica output at the strobe
{includes(environment)}
.include spice/replica.spice
* A mismatch sample at ss_cold found no operating point without the 1 TOhm shunt and the
* nodesets at VCM, as in tune, where the CMFB's rppd met a singular matrix
.option method=gear klu rshunt=1e12
.nodeset v(outp)={VCM} v(outn)={VCM} v(xrep.vgp)={VCM} v(xrep.vgn)={VCM}
.nodeset v(xrep.xa.dp)={VCM} v(xrep.xa.dn)={VCM} v(xrep.xa.qp)={VCM} v(xrep.xa.qn)={VCM} v(xrep.xa.vcms)={VCM}
VDD vdd 0 {{vdd}}
VLO lo 0 0
VHI hi 0 {{vdd}}
VCM cm_src 0 {VCM}
RCM cm_src cm 20
VREFP refp_src 0 {VCM + half}
RREFP refp_src refp 10
VREFN refn_src 0 {VCM - half}
RREFN refn_src refn 10
XBIAS vdd 0 0 vdd vdd vdd vdd vdd ibr vdd bias

* Phases through the core's drivers, with the logic's 100 ps edges
VPHR phr_src 0 PWL({phases["phr"]})
VPHI phi_src 0 PWL({phases["phi"]})
XPHR phrb phr_src vdd 0 sg13g2_buf_4
XPHRN phrn phrb vdd 0 sg13g2_inv_4
XPHI phib phi_src vdd 0 sg13g2_buf_4
XPHIN phin phi_src phib vdd 0 sg13g2_nor2_2

XREP vdd 0 refp refn outp outn cm {bits(code)} {inverse_bits(code)} phrb phrn phib phin hi ibr replica

.control
set filetype=ascii
tran 0.1n {reset_end + 1.5 * period + 1e-9} 0 0.2n
write replica.raw v(outp) v(outn)
.endc
.end
"""


def bank_deck(environment):
    """Every bank and every section at the measured codes, driven at its virtual-ground plate, output plate at VCM.

    The sections have LOW high, as in the low modes, and are measured at the low modes' frequency.
    """
    lines = []
    for bank in model.BANKS:
        for code in MEASURED_CODES:
            name = f"{bank}_{code}"
            lines += [f"X{name} drive o_{name} {bits(code)} {inverse_bits(code)} 0 capbank_{bank}",
                      f"V{name} o_{name} cm 0"]
    for bank in model.SECTIONS:
        for code in MEASURED_CODES:
            name = f"section_{bank}_{code}"
            lines += [f"X{name} drive o_{name} hi {bits(code)} lo {inverse_bits(code)} 0 capsection_{bank}",
                      f"V{name} o_{name} cm 0"]
    banks = " ".join(f"i(v{bank}_{code})" for bank in model.BANKS for code in MEASURED_CODES)
    sections = " ".join(f"i(vsection_{bank}_{code})" for bank in model.SECTIONS for code in MEASURED_CODES)
    return f"""* puktune model: bank and section capacitance
{includes(environment)}
.option klu
{static_levels()}
VDRIVE drive 0 DC {VCM} AC 1
{chr(10).join(lines)}

.control
set filetype=ascii
ac lin 1 {BANK_FREQUENCY} {BANK_FREQUENCY}
write banks.raw {banks}
ac lin 1 {SECTION_FREQUENCY} {SECTION_FREQUENCY}
write sections.raw {sections}
.endc
.end
"""


def opamp_deck(environment, code):
    """Open-loop gain and input noise in INT2's load at one code, with the loop closed for DC only.

    Each output drives its own capbank_c2, whose virtual-ground plate sits at VCM, and the idle
    section beside it, as in the 2.1 MHz and 760 kHz modes.
    """
    load = []
    for side in ("p", "n"):
        load += [
            f"XC{side} cm out{side} {bits(code)} {inverse_bits(code)} 0 capbank_c2",
            f"XQ{side} cm out{side} {idle_section()} 0 capsection_c2",
            f"RA{side} out{side} cm {LOAD_STRING} noisy=0",
            f"RB{side} out{side} cm {LOAD_STRING} noisy=0",
        ]
    return f"""* puktune model: op-amp gain and noise
{includes(environment)}
{opamp_circuit()}

* Unity gain at DC through the inductors, open loop above a few hertz
LFP outp inn 1e6
LFN outn inp 1e6
CIP inp drive 1
CIN inn cm 1
VDRIVE drive cm DC 0 AC 1
{chr(10).join(load)}

.control
set filetype=ascii
ac dec 20 {GAIN_FREQUENCY} 100Meg
write opamp_ac.raw v(outp) v(outn) v(inp) v(inn)
noise v(outp,outn) VDRIVE dec 10 {NOISE_FREQUENCY} 100Meg
setplot noise1
write opamp_noise.raw inoise_spectrum
.endc
.end
"""


def opamp_circuit():
    """Supplies, bias and the op-amp under test, with its nodesets."""
    return f"""VDD vdd 0 {{vdd}}
VHI hi 0 {{vdd}}
VLO lo 0 0
VCM cm 0 {VCM}
XBIAS vdd 0 0 vdd vdd vdd vdd ib vdd vdd bias
XA vdd 0 inp inn outp outn cm ib opamp
{opamp_start()}"""


def virtual_ground_deck(environment, code):
    """Current into INT2's virtual grounds that is neither the strings' nor the bank's own branch.

    The inputs are driven differentially, each with INT2's two strings from VCM and the
    virtual-ground side of its bank and of its idle section, as in the 2.1 MHz mode, and the
    op-amp's outputs carry the load of the gain deck.
    """
    lines = []
    for side, other, sign in (("p", "n", 1), ("n", "p", -1)):
        lines += [
            f"VD{side} d{side} cm DC 0 AC {sign * 0.5}",
            f"CI{side} d{side} x{side} 1",
            f"VI{side} x{side} in{side} 0",
            # Unity gain at DC through the inductors, open loop above a few hertz
            f"LF{side} out{other} in{side} 1e6",
            f"XS{side}1 a{side}1 in{side} {switches(0)} 0 rstring",
            f"VS{side}1 a{side}1 cm 0",
            f"XS{side}2 a{side}2 in{side} {switches(0)} 0 rstring",
            f"VS{side}2 a{side}2 cm 0",
            f"XK{side} in{side} k{side} {bits(code)} {inverse_bits(code)} 0 capbank_c2",
            f"XL{side} in{side} k{side} {idle_section()} 0 capsection_c2",
            f"VK{side} k{side} cm 0",
            f"XW{side} in{side} 0 cparasitic C={VIRTUAL_GROUND_WIRE}",
            f"XC{side} cm out{side} {bits(code)} {inverse_bits(code)} 0 capbank_c2",
            f"XQ{side} cm out{side} {idle_section()} 0 capsection_c2",
            f"RA{side} out{side} cm {LOAD_STRING}",
            f"RB{side} out{side} cm {LOAD_STRING}",
        ]
    shunt = " ".join(f"i(v{name})" for side in ("p", "n") for name in (f"i{side}", f"s{side}1", f"s{side}2", f"k{side}"))
    return f"""* puktune model: virtual-ground capacitance
{includes(environment)}
{opamp_circuit()}
{chr(10).join(lines)}

.control
set filetype=ascii
ac lin 1 {VIRTUAL_GROUND_FREQUENCY} {VIRTUAL_GROUND_FREQUENCY}
write virtual_ground.raw v(inp) v(inn) {shunt}
.endc
.end
"""


class ComparatorSearch:
    """A threshold search of all three comparators at one signal common mode.

    The first two measurements lie the span below and above the reference, or for a centred
    search about the threshold that the first search found, and must give a low and a high
    decision. Each halving then measures the middle of the interval that is left. With checks,
    two more measurements lie a check step either side of the threshold found.
    """

    def __init__(self, common_mode, span=COMPARATOR_SPAN, halvings=COMPARATOR_HALVINGS, check=0.0, centred=False):
        if not (span > 0 and halvings >= 1 and check >= 0):
            raise ValueError("a search needs a positive span, one halving or more and a check step of zero or more")
        self.common_mode = common_mode
        self.span = span
        self.halvings = halvings
        self.check = check
        self.centred = centred

    @property
    def measurements(self):
        return 2 + self.halvings + (2 if self.check else 0)


def strobe_time():
    """The strobe's rising edge at the source, in the middle of HOLD."""
    return COMPARATOR_RESET + 1.5 * model.CLOCK_PERIOD


def decision_time():
    return strobe_time() + DECISION_WAIT


def regeneration_ticks():
    """A square wave whose corners set a timepoint every regeneration step after the strobe."""
    count = int(round(REGENERATION_TIME / REGENERATION_STEP))
    start = strobe_time() + EDGE
    points = [(0.0, 0)] + [(start + index * REGENERATION_STEP, index % 2) for index in range(count + 1)]
    return " ".join(f"{time:.6g} {value}" for time, value in points)


def comparator_circuit(signal_lines):
    """Bias, strobe buffer, the three comparators with their references and their decision latches.

    The bias comes first so that it draws its mismatch as it does in the replica deck.
    signal_lines(name) gives the sources that drive sip{name} and sin{name}.
    """
    lines = [
        "VDD vdd 0 {vdd}",
        "XBIAS vdd 0 0 vdd vdd vdd vdd vdd vdd ibc bias",
        ".nodeset v(ibc)=0.65 v(xbias.cg)=0.21 v(xbias.cr)=0.67 v(xbias.cd)=0.4",
        f"VSTROBE strobe_src 0 PWL(0 0 {strobe_time()} 0 {strobe_time() + EDGE} {{vdd}})",
        "XSTROBE strobe strobe_src vdd 0 sg13g2_buf_4",
        f"VTICK tick 0 PWL({regeneration_ticks()})",
        "RTICK tick 0 1k",
    ]
    for name, reference in COMPARATORS:
        half = reference / 2
        lines += signal_lines(name) + [
            # The replica output in HOLD is about 200 ohm near 100 MHz
            f"RIP{name} sip{name} ip{name} 200",
            f"RIN{name} sin{name} in{name} 200",
            f"VRP{name} srp{name} 0 {VCM + half}",
            f"VRN{name} srn{name} 0 {VCM - half}",
            f"RRP{name} srp{name} rp{name} 100",
            f"RRN{name} srn{name} rn{name} 100",
            f"X{name} vdd 0 ip{name} in{name} rp{name} rn{name} strobe ibc p{name} n{name} cmp",
            # RESET: inputs at VCM, each preamplifier stage steered to one side, latch cleared
            f".nodeset v(x{name}.t1)=0.78 v(x{name}.t2)=0.67 v(x{name}.t3)=0.75",
            f".nodeset v(p{name})=0 v(n{name})=0 v(x{name}.lp)=0 v(x{name}.ln)=0 v(x{name}.xp)=0 v(x{name}.xn)=0",
            f".nodeset v(x{name}.lpb)={{vdd}} v(x{name}.lnb)={{vdd}} v(x{name}.strbn)={{vdd}} v(x{name}.strbd)=0 "
            f"v(x{name}.tailn)={{vdd}}",
            # Decision latch as in the core, started low
            f"XL{name}1 dec{name} q{name} n{name} vdd 0 sg13g2_nor2_1",
            f"XL{name}2 q{name} p{name} dec{name} vdd 0 sg13g2_nor2_1",
            f".nodeset v(dec{name})=0 v(q{name})={{vdd}}",
        ]
    return lines


def search_signals(name):
    """VCOMP as the replica gives it: VCM in RESET, a ramp over INTEGRATE to the level, held in HOLD.

    The level source sets VOUTP - VOUTN and the offset source the common mode's distance from VCM.
    """
    return [
        f"VLEV{name} lev{name} 0 0",
        f"BIP{name} sip{name} 0 V = {VCM} + v(shape)*(v(cmoffset) + v(lev{name})/2)",
        f"BIN{name} sin{name} 0 V = {VCM} - v(shape)*(v(lev{name})/2 - v(cmoffset))",
    ]


def search_file(search, measurement):
    return f"search_{search}_{measurement}.raw"


def search_saved():
    saved = ["strobe", "cmoffset"]
    for name, _ in COMPARATORS:
        saved += [f"lev{name}", f"p{name}", f"n{name}", f"ip{name}", f"in{name}"]
    return " ".join(f"v({node})" for node in saved)


def search_control(searches):
    """Control lines that run every search, one transient for each measurement."""
    stop = decision_time() + 1e-9
    saved = search_saved()
    lines = []

    def measure_all(search, measurement):
        # Set every level, simulate one measurement and keep its waveforms
        step = []
        for name, reference in COMPARATORS:
            step += [f"let level = {reference} + $x_{name}", f"alter vlev{name} dc = $&level"]
        step += [f"tran 0.1n {stop} 0 1n", f"write {search_file(search, measurement)} {saved}"]
        for name, _ in COMPARATORS:
            step += [f"meas tran high_{name} find v(p{name}) at={decision_time()}"]
        return step

    for index, search in enumerate(searches):
        lines += [f"* Search {index} at a common mode of {search.common_mode:.5f} V",
                  f"alter vcmoffset dc = {search.common_mode - VCM}"]
        measurement = 0
        if search.centred and index == 0:
            raise ValueError("the first search has no threshold to be centred on")
        for name, _ in COMPARATORS:
            centre = f"$centre_{name}" if search.centred else "0"
            lines += [f"let edge = {centre} - {search.span}", f'set low_{name} = "$&edge"',
                      f"let edge = {centre} + {search.span}", f'set high_{name} = "$&edge"']

        # Both ends of the span
        for end in ("low", "high"):
            for name, _ in COMPARATORS:
                lines.append(f"set x_{name} = ${end}_{name}")
            lines += measure_all(index, measurement) + ["destroy all"]
            measurement += 1

        # Halve the interval
        for _ in range(search.halvings):
            for name, _ in COMPARATORS:
                lines += [f"let middle = ($low_{name} + $high_{name})/2", f'set x_{name} = "$&middle"']
            lines += measure_all(index, measurement)
            for name, _ in COMPARATORS:
                lines += [f"if high_{name} gt half_supply", f"  set high_{name} = $x_{name}", "else",
                          f"  set low_{name} = $x_{name}", "end"]
            lines.append("destroy all")
            measurement += 1
        if index == 0:
            for name, _ in COMPARATORS:
                lines += [f"let middle = ($low_{name} + $high_{name})/2", f'set centre_{name} = "$&middle"']

        # Check each side of the threshold found
        if search.check:
            for sign in (-1, 1):
                for name, _ in COMPARATORS:
                    lines += [f"let middle = ($low_{name} + $high_{name})/2 + {sign * search.check}",
                              f'set x_{name} = "$&middle"']
                lines += measure_all(index, measurement) + ["destroy all"]
                measurement += 1
    return lines


def comparator_deck(environment, searches):
    """Each comparator's threshold at every search's common mode, from one transient for each measurement."""
    period = model.CLOCK_PERIOD
    envelope = f"0 0 {COMPARATOR_RESET} 0 {COMPARATOR_RESET + period} 1"
    circuit = comparator_circuit(search_signals)
    return f"""* puktune model: comparator thresholds
{includes(environment)}
.option method=gear
.csparam half_supply={{vdd/2}}
VSHAPE shape 0 PWL({envelope})
VCMOFFSET cmoffset 0 0
{chr(10).join(circuit)}

.control
set filetype=ascii
* A step limit of 2 ns moved the thresholds by 25 uV at ss_cold, and 1 ns by less than 8 uV
{chr(10).join(search_control(searches))}
.endc
.end
"""


def read_resistors(folder):
    plot = rawfile.read_plot(folder / "resistors.raw")
    values = {}
    names = [f"{cell}_{mode}" for cell in ("rstring", "rstring_in") for mode in model.MODES]
    for name in names + ["replica_input", "replica_ground"]:
        current = float(np.real(rawfile.vector(plot, f"i(v{name})")[0]))
        # Current flows from the 10 mV side into the measuring source
        if not current > 0:
            raise SimulationError(f"{name}: no current through the string ({current:g} A)")
        values[name] = STEP / current
    return values


def read_window(folder, replica_input):
    """Differential charge into the virtual grounds beyond that of an ideal window."""
    plot = rawfile.read_plot(folder / "window.raw")
    time_axis = np.real(rawfile.vector(plot, "time"))
    # The measuring sources carry the current out of the virtual grounds
    current = np.real(rawfile.vector(plot, "i(vgp)") - rawfile.vector(plot, "i(vgn)"))
    charge = measure.charge(time_axis, current, 0.0, time_axis[-1])
    return charge - model.VREF * model.CLOCK_PERIOD / replica_input


def read_replica(folder):
    """VCOMP and the output common mode at the strobe, and the offset at the end of RESET."""
    plot = rawfile.read_plot(folder / "replica.raw")
    time_axis = np.real(rawfile.vector(plot, "time"))
    positive = np.real(rawfile.vector(plot, "v(outp)"))
    negative = np.real(rawfile.vector(plot, "v(outn)"))
    strobe = REPLICA_RESET + 1.5 * model.CLOCK_PERIOD
    reset_end = REPLICA_RESET - 1e-9
    held_p = measure.value_at(time_axis, positive, strobe)
    held_n = measure.value_at(time_axis, negative, strobe)
    offset = measure.value_at(time_axis, positive, reset_end) - measure.value_at(time_axis, negative, reset_end)
    return held_p - held_n, (held_p + held_n) / 2, offset


def every_code(measured):
    """Admittance at each code from those at the measured codes."""
    steps = [measured[1 << bit] - measured[0] for bit in range(5)]
    return np.array([measured[0] + sum(step for bit, step in enumerate(steps) if code >> bit & 1)
                     for code in range(model.CODES)])


def read_banks(folder):
    """Capacitance and series resistance of every bank, and of every section, at each code."""
    tables = {}
    for raw, names, prefix, frequency in (("banks.raw", model.BANKS, "", BANK_FREQUENCY),
                                          ("sections.raw", model.SECTIONS, "section_", SECTION_FREQUENCY)):
        plot = rawfile.read_plot(folder / raw)
        found = {}
        for bank in names:
            measured = {code: rawfile.vector(plot, f"i(v{prefix}{bank}_{code})")[0] for code in MEASURED_CODES}
            capacitance, series = measure.series_rc(every_code(measured), frequency)
            found[bank] = (list(capacitance), list(series))
        tables[raw.removesuffix(".raw")] = found
    return tables["banks"], tables["sections"]


def read_opamp(folder):
    """Two-pole fit of the open-loop gain, and the input noise density."""
    plot = rawfile.read_plot(folder / "opamp_ac.raw")
    frequency = np.real(rawfile.vector(plot, "frequency"))
    gain = ((rawfile.vector(plot, "v(outp)") - rawfile.vector(plot, "v(outn)"))
            / (rawfile.vector(plot, "v(inp)") - rawfile.vector(plot, "v(inn)")))
    fit = measure.two_pole(frequency, gain, GAIN_FREQUENCY, FIT_FREQUENCY)
    noise = rawfile.read_plot(folder / "opamp_noise.raw")
    density = np.real(rawfile.vector(noise, "inoise_spectrum"))
    return fit, {"frequency": list(np.real(noise["frequency"])), "density": list(density)}


def read_virtual_ground(folder):
    """Capacitance from each virtual ground to AC ground, the mean of both sides."""
    plot = rawfile.read_plot(folder / "virtual_ground.raw")
    capacitance = []
    for side in ("p", "n"):
        # The measuring sources carry the current into the node and out through each branch
        through = sum(rawfile.vector(plot, f"i(v{name})")[0] for name in (f"s{side}1", f"s{side}2", f"k{side}"))
        shunt = (rawfile.vector(plot, f"i(vi{side})")[0] - through) / rawfile.vector(plot, f"v(in{side})")[0]
        capacitance.append(shunt.imag / (2 * np.pi * VIRTUAL_GROUND_FREQUENCY))
    if not all(value > 0 for value in capacitance):
        raise SimulationError(f"virtual-ground capacitance is not positive ({capacitance})")
    return float(np.mean(capacitance))


class ComparatorMeasurement:
    """One strobe of the three comparators: levels, decisions, kicks on the inputs and delays."""

    def __init__(self, path, vdd):
        plot = rawfile.read_plot(path)
        time_axis = np.real(rawfile.vector(plot, "time"))
        strobe = strobe_time() + EDGE / 2
        self.levels, self.decisions, self.delays, self.kick = {}, {}, {}, np.zeros(time_axis.size)
        for name, reference in COMPARATORS:
            level = np.real(rawfile.vector(plot, f"v(lev{name})"))
            self.levels[name] = measure.value_at(time_axis, level, strobe) - reference
            positive = np.real(rawfile.vector(plot, f"v(p{name})"))
            negative = np.real(rawfile.vector(plot, f"v(n{name})"))
            self.decisions[name] = measure.decision(measure.value_at(time_axis, positive, decision_time()),
                                                    measure.value_at(time_axis, negative, decision_time()), vdd)
            output = positive if self.decisions[name] else negative
            self.delays[name] = measure.first_rise(time_axis, output, vdd / 2, strobe) - strobe
            differential = np.real(rawfile.vector(plot, f"v(ip{name})") - rawfile.vector(plot, f"v(in{name})"))
            self.kick = self.kick + differential - measure.value_at(time_axis, differential, strobe - EDGE)
        # The three comparators share the replica output in the core, so their kicks add there
        self.kick = measure.peak(time_axis, self.kick, strobe, strobe + KICK_WINDOW)


def read_searches(folder, vdd, searches):
    """Every strobe of every search, in order."""
    return [[ComparatorMeasurement(folder / search_file(index, measurement), vdd)
             for measurement in range(search.measurements)] for index, search in enumerate(searches)]


def search_thresholds(measurements):
    """Threshold less reference of the REFL, REFH and REFM comparators from one search's strobes."""
    return tuple(measure.bracket_threshold([strobe.levels[name] for strobe in measurements],
                                           [strobe.decisions[name] for strobe in measurements])
                 for name, _ in COMPARATORS)


def comparator_outputs(searches):
    return [search_file(index, measurement) for index, search in enumerate(searches)
            for measurement in range(search.measurements)]


def block_parameters(environment, code):
    """Run the block simulations and turn their figures into model parameters.

    The op-amp is measured in INT2's bank at the code that the transistors tuned to. The
    replica's own run gives the common mode at which the comparators are measured, and its
    VCOMP at code 16 for a check of the model's replica.
    """
    folder = environment.folder
    run(folder, "resistors", resistor_deck(environment), ["resistors.raw"])
    run(folder, "window", window_deck(environment), ["window.raw"])
    run(folder, "banks", bank_deck(environment), ["banks.raw"])
    run(folder, "opamp", opamp_deck(environment, code), ["opamp_ac.raw", "opamp_noise.raw"])
    run(folder, "virtual_ground", virtual_ground_deck(environment, code), ["virtual_ground.raw"])
    run(folder, "replica", replica_deck(environment), ["replica.raw"])
    vcomp, common_mode, _ = read_replica(folder)
    searches = [ComparatorSearch(common_mode)]
    run(folder, "comparators", comparator_deck(environment, searches), comparator_outputs(searches))
    resistors = read_resistors(folder)
    banks, sections = read_banks(folder)
    (dc_gain, gbw, pole, zero), noise = read_opamp(folder)
    parameters = model.Parameters(
        corner=environment.corner,
        temperature=environment.temperature,
        string={mode: resistors[f"rstring_{mode}"] for mode in model.MODES},
        input_string={mode: resistors[f"rstring_in_{mode}"] for mode in model.MODES},
        replica_input=resistors["replica_input"],
        replica_ground=resistors["replica_ground"],
        window_charge=read_window(folder, resistors["replica_input"]),
        banks=banks,
        sections=sections,
        opamp_gain=dc_gain,
        opamp_gbw=gbw,
        opamp_pole=pole,
        opamp_zero=zero,
        virtual_ground_capacitance=read_virtual_ground(folder),
        opamp_noise=noise,
        cmp_offsets=search_thresholds(read_searches(folder, environment.vdd, searches)[0]),
        source=f"benches/model.py at {environment.corner}, commit {describe()}, schematic cells with the extracted "
               f"op-amp, op-amp in capbank_c2 at code {code}",
    )
    return parameters, vcomp, common_mode


def describe():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def transistor_response(environment):
    """Tune the 2.1 MHz mode on the transistors, then one .ac with the code held.

    Returns the locked levels, the code, the gain in dB against frequency, and VCOMP and the code at every
    strobe of the search.
    """
    levels, tuned = tune.tune(environment, 0, supply=False)
    run(environment.folder, "response_0", tune.small_signal_deck(environment, 0, levels, False), ["ac_0.raw"])
    plot = rawfile.read_plot(environment.folder / "ac_0.raw")
    frequency = rawfile.vector(plot, "frequency").real
    gain = measure.gain_db(rawfile.vector(plot, "v(outp)") - rawfile.vector(plot, "v(outn)"))

    # Read VCOMP at each strobe of the tuning transient
    plot = rawfile.read_plot(environment.folder / "tune_0.raw")
    time_axis = np.real(rawfile.vector(plot, "time"))
    vcomp = np.real(rawfile.vector(plot, "v(xcore.voutp)") - rawfile.vector(plot, "v(xcore.voutn)"))
    bits = [np.real(rawfile.vector(plot, f"v(code{bit})")) for bit in range(4, -1, -1)]
    strobes = measure.strobe_samples(time_axis, np.real(rawfile.vector(plot, "v(strb)")), vcomp, bits,
                                     environment.vdd)
    return levels, tuned["code"], frequency, gain, strobes


def print_filter_at_code(parameters, code, frequency, gain):
    """The model's and the transistors' ripple and cutoff at the transistors' code."""
    cutoff = measure.cutoff_hz(frequency, gain)
    ripple = measure.ripple_db(frequency, gain, cutoff)
    modelled = model.figures(parameters, 0, code)
    print(f"fc_2m1_hz = {cutoff:.6g}")
    print(f"ripple_2m1_db = {ripple:.4f}")
    print(f"model_fc_at_code_hz = {modelled['fc_hz']:.6g}")
    print(f"model_ripple_at_code_db = {modelled['ripple_db']:.4f}")
    print(f"model_ripple_error_db = {abs(modelled['ripple_db'] - ripple):.4f}")
    print(f"model_fc_code_error_pct = {100 * abs(modelled['fc_hz'] / cutoff - 1):.3f}")
    return cutoff


def print_vcomp(parameters, code, strobes):
    """The model's VCOMP against the transistors' at the last strobe of the final code.

    Returns the transistors' VCOMP less the model's there.
    """
    replica = model.Replica(parameters, 0)
    for index, (measured, value) in enumerate(strobes):
        print(f"info: strobe {index} at code {measured}: transistors {1e3 * value:.3f} mV, "
              f"model {1e3 * replica.vcomp(measured):.3f} mV, difference {1e3 * (replica.vcomp(measured) - value):+.3f} mV")
    compared, value = measure.last_at_code(strobes, code)
    if compared != code:
        print(f"info: the search never measured code {code}, so its last strobe at code {compared} is compared")
    print(f"vcomp_code = {compared}")
    print(f"model_vcomp_mv = {1e3 * replica.vcomp(compared):.3f}")
    print(f"transistor_vcomp_mv = {1e3 * value:.3f}")
    print(f"model_vcomp_error_mv = {1e3 * abs(replica.vcomp(compared) - value):.3f}")
    return value - replica.vcomp(compared)


def low_code(parameters, shift):
    """The model's code of the search without the second string, which the 760 kHz and both low modes share.

    Returns the code, its margin (the nearer distance of VCOMP from the REFM threshold at that code
    and the next) and the code kept with every VCOMP moved by shift, as the transistors' would be.
    """
    replica = model.Replica(parameters, model.LOW_MODES[0])
    code = model.search(replica).code
    threshold = model.REFM + replica.cmp_offsets[2]
    distances = [replica.vcomp(code) - threshold]
    if code + 1 < model.CODES:
        distances.append(threshold - replica.vcomp(code + 1))
    shifted = model.search(model.Replica(parameters, model.LOW_MODES[0], cmp_offsets=(-shift,) * 3)).code
    return code, min(distances), shifted


def print_low_modes(environment, parameters, levels, code):
    """The model against the transistors in the low modes, at one code, with the noise of the 13 kHz mode."""
    held = {**levels, **{f"code{bit}": code >> bit & 1 for bit in range(5)}}
    for mode in model.LOW_MODES:
        suffix = model.MODE_NAMES[mode]
        measured = tune.respond(environment, mode, tune.mode_levels(mode, held), noise=mode == 3)
        modelled = model.figures(parameters, mode, code)
        print(f"fc_{suffix}_hz = {measured['fc_hz']:.6g}")
        print(f"ripple_{suffix}_db = {measured['ripple_db']:.4f}")
        print(f"model_fc_{suffix}_error_pct = {100 * abs(modelled['fc_hz'] / measured['fc_hz'] - 1):.3f}")
        print(f"model_ripple_{suffix}_error_db = {abs(modelled['ripple_db'] - measured['ripple_db']):.4f}")
        if "noise_nv" in measured:
            print(f"noise_{suffix}_nv = {measured['noise_nv']:.3f}")
            print(f"model_noise_{suffix}_error_pct = "
                  f"{100 * abs(1e9 * modelled['noise_v'] / measured['noise_nv'] - 1):.3f}")
        sys.stdout.flush()


def main():
    started = time.time()
    environment = tune.prepare()
    print(f"model bench at {environment.corner}", flush=True)

    # Transistors in the 2.1 MHz mode, first for the code of the op-amp's load
    levels, code, frequency, gain, strobes = transistor_response(environment)
    print(f"code_2m1 = {code}", flush=True)

    # Block figures
    parameters, replica_vcomp, replica_common_mode = block_parameters(environment, code)
    (environment.folder / "parameters.json").write_text(parameters.to_json() + "\n")
    print(f"replica_vcomp_16_mv = {1e3 * replica_vcomp:.3f}")
    print(f"model_vcomp_16_mv = {1e3 * model.Replica(parameters, 0).vcomp(16):.3f}")
    print(f"replica_common_mode_mv = {1e3 * replica_common_mode:.2f}")
    print(f"string_ohm = {parameters.string[0]:.2f}")
    for mode in model.MODES[1:]:
        print(f"string_{model.MODE_NAMES[mode]}_ohm = {parameters.string[mode]:.2f}")
    for mode in model.MODES:
        print(f"input_string_{model.MODE_NAMES[mode]}_ohm = {parameters.input_string[mode]:.2f}")
    print(f"replica_input_ohm = {parameters.replica_input:.2f}")
    print(f"replica_ground_ohm = {parameters.replica_ground:.2f}")
    print(f"window_charge_fc = {1e15 * parameters.window_charge:.2f}")
    for bank in model.BANKS:
        capacitance, series = parameters.banks[bank]
        print(f"{bank}_code0_pf = {1e12 * capacitance[0]:.4f}")
        print(f"{bank}_code31_pf = {1e12 * capacitance[-1]:.4f}")
    for bank in model.SECTIONS:
        capacitance, series = parameters.sections[bank]
        print(f"section_{bank}_code0_pf = {1e12 * capacitance[0]:.4f}")
        print(f"section_{bank}_code31_pf = {1e12 * capacitance[-1]:.4f}")
        print(f"section_{bank}_code12_ohm = {series[12]:.3f}")
    print(f"opamp_gain_db = {20 * np.log10(parameters.opamp_gain):.2f}")
    print(f"opamp_gbw_mhz = {1e-6 * parameters.opamp_gbw:.2f}")
    print(f"opamp_pole_mhz = {1e-6 * parameters.opamp_pole:.2f}")
    print(f"opamp_zero_mhz = {1e-6 * parameters.opamp_zero:.2f}")
    print(f"virtual_ground_pf = {1e12 * parameters.virtual_ground_capacitance:.4f}")
    for spot in (1e3, 10e3):
        density = np.interp(np.log10(spot), np.log10(parameters.opamp_noise["frequency"]),
                            parameters.opamp_noise["density"])
        print(f"opamp_noise_{spot / 1e3:g}k_nv = {1e9 * density:.3f}")
    for (name, _), offset in zip(COMPARATORS, parameters.cmp_offsets):
        print(f"cmp_{name}_offset_mv = {1e3 * offset:.3f}")
    sys.stdout.flush()

    # Model in every mode
    for mode in model.MODES:
        suffix = model.MODE_NAMES[mode]
        result, modelled = model.tuned(parameters, mode)
        print(f"model_code_{suffix} = {result.code}")
        print(f"model_fc_{suffix}_hz = {modelled['fc_hz']:.6g}")
        print(f"model_ripple_{suffix}_db = {modelled['ripple_db']:.4f}")
        print(f"model_atten_{suffix}_db = {modelled['atten_db']:.3f}")
        print(f"model_noise_{suffix}_nv = {1e9 * modelled['noise_v']:.3f}")
        if mode == 0:
            model_cutoff = modelled["fc_hz"]
    sys.stdout.flush()

    # Model against the transistors, at the transistors' code and after tuning
    cutoff = print_filter_at_code(parameters, code, frequency, gain)
    shift = print_vcomp(parameters, code, strobes)
    error = 100 * (model_cutoff / cutoff - 1)
    print(f"fc_error_signed_pct = {error:.3f}")
    print(f"fc_error_pct = {abs(error):.3f}")

    # Low modes on the transistors at the model's code, which costs no tuning transient
    low, margin, shifted = low_code(parameters, shift)
    print(f"code_low = {low}")
    print(f"low_code_margin_mv = {1e3 * margin:.3f}")
    if shifted != low:
        print(f"info: with VCOMP moved by the transistors' {1e3 * shift:+.3f} mV of the 2.1 MHz search, the low "
              f"modes' search keeps code {shifted}, so the transistors would tune the low modes there")
    print_low_modes(environment, parameters, levels, low)

    # Staleness of the committed parameters, which the logic testbench uses
    if environment.corner == "tt":
        drift = model.parameters_drift(parameters, model.typical())
        print(f"parameters_drift_pct = {drift:.3f}")
    print(f"model_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, rawfile.RawFileError, model.ModelError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
