#!/usr/bin/env python3
"""Whole-circuit tuning bench"""

import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from puktune import measure, model, rawfile  # noqa: E402
from puktune.simulate import Environment, SimulationError, run  # noqa: E402

VCM = 0.35
CLOCK_PERIOD = 62.5e-9
# Strobe timepoints are placed over the longest transient, the re-tune's
CLOCK_SPAN = 8e-6
# The input bridge sees an edge at the first timepoint past mid-supply, and the integration
# window runs from one edge to the next, so the edges are short.
CLOCK_EDGE = 0.1e-9
RESET_RELEASE = 20e-9
AFTER_LOCK = 0.5e-6
# Without the supply current, two periods after LOCK settle the logic levels that are read
LEVELS_AFTER_LOCK = 2 * CLOCK_PERIOD
STOP_TIME = 5e-6
# With a 5 ns limit alone two mismatch samples stopped with "timestep too small" 2 ns after a
# strobe, while the comparator's latch regenerated. Timepoints every 0.5 ns for 6 ns after each
# strobe now carry the latches through, and the limit elsewhere is the clock's half period.
MAX_STEP = CLOCK_PERIOD / 2
PRINT_STEP = 0.1e-9
REGENERATION_STEP = 0.5e-9
REGENERATION_TIME = 6e-9
# Modes by MODE[1:0]
NOMINAL_CUTOFF = {0: 2.1e6, 1: 760e3, 2: 100e3, 3: 13e3}
MODE_NAMES = {0: "2m1", 1: "760k", 2: "100k", 3: "13k"}
LOW_MODES = (2, 3)
# String switch and section controls that tune_ctrl decodes from MODE[1:0]
MODE_CONTROLS = {0: {"s1": 1, "s2": 0, "s3": 0, "low": 0}, 1: {"s1": 0, "s2": 0, "s3": 1, "low": 0},
                 2: {"s1": 0, "s2": 1, "s3": 0, "low": 1}, 3: {"s1": 0, "s2": 0, "s3": 0, "low": 1}}
# The low modes' passband is read from 1 kHz, a decade and more below their cutoffs
LOW_REFERENCE_HZ = 1e3
# Half of each differential reference, about VCM
REFERENCES = {"VREF": 0.2, "REFL": 0.1181, "REFH": 0.1332, "REFM": 0.1261}
LOGIC_OUTPUTS = ("code4", "code3", "code2", "code1", "code0", "phr", "phi", "strb", "rboff", "s1", "s2", "s3", "low",
                 "lcode4", "lcode3", "lcode2", "lcode1", "lcode0")
# Levels of tune_ctrl while RST_N is low: code 12, replica in RESET, replica bias on
RESET_LEVELS = {"code4": 0, "code3": 1, "code2": 1, "code1": 0, "code0": 0, "phr": 1, "phi": 0, "strb": 0, "rboff": 0}
# Kept in the tuning raw file for the datasheet plot
TRACES = ("decl", "dech", "decm", "xcore.voutp", "xcore.voutn")
SUPPLY_NAME = "vdd_supply"
# Shunt at every node of the decks that hold the locked state. After LOCK the idle replica
# op-amp and the comparators hang on leakage, and with 1 TOhm a mismatch sample at tt needed
# source stepping and a point at ss, -40 C and 1.08 V found no operating point with Sparse.
# 10 GOhm holds those nets and sits 6 decades below the strings' conductance.
LOCKED_SHUNT = "rshunt=1e10"


def reset_levels(mode):
    """tune_ctrl's levels while RST_N is low, with the mode's decoded controls."""
    return mode_levels(mode, RESET_LEVELS)


def mode_levels(mode, levels):
    """Logic levels with the mode's string and section controls and the gated code."""
    result = {**levels, **MODE_CONTROLS[mode]}
    result.update({f"lcode{bit}": levels[f"code{bit}"] * MODE_CONTROLS[mode]["low"] for bit in range(5)})
    return result


def sources(mode):
    """Supplies, references and pin loads, each through a source impedance."""
    lines = [
        f"V{SUPPLY_NAME} vdd_src 0 {{vdd}}",
        "RVDD vdd_src VDD 0.1",
        "CVDD VDD 0 1n",
        "VVSS VSS 0 0",
        f"VVCM vcm_src 0 {VCM}",
        "RVCM vcm_src VCM 20",
        "VBENCH vdd_bench 0 {vdd}",
    ]
    for name, half in REFERENCES.items():
        impedance = 10 if name == "VREF" else 100
        lines += [
            f"V{name}P {name.lower()}p_src 0 {VCM + half}",
            f"R{name}P {name.lower()}p_src {name}P {impedance}",
            f"V{name}N {name.lower()}n_src 0 {VCM - half}",
            f"R{name}N {name.lower()}n_src {name}N {impedance}",
        ]
    lines += [
        f"VMODE1 mode1_src 0 {{{mode >> 1}*vdd}}",
        "RMODE1 mode1_src MODE1 100",
        f"VMODE0 mode0_src 0 {{{mode & 1}*vdd}}",
        "RMODE0 mode0_src MODE0 100",
        "COUTP OUTP 0 2p",
        "COUTN OUTN 0 2p",
        "ROUT OUTP OUTN 50k",
    ]
    return "\n".join(lines)


def start(mode, levels, vdd):
    """Nodesets of the core's logic nets for one mode and one set of logic levels.

    At ss_cold the core's own nodesets were not enough without these, and the operating point
    needed the transient fallback. With every net that the logic drives held at its level,
    both modes solve directly.
    """
    nets = {f"b{bit}": levels[f"code{bit}"] for bit in range(5)}
    nets.update({f"b{bit}n": 1 - levels[f"code{bit}"] for bit in range(5)})
    nets.update({f"l{bit}": levels[f"lcode{bit}"] for bit in range(5)})
    nets.update({f"l{bit}n": 1 - levels[f"lcode{bit}"] for bit in range(5)})
    nets.update({"s1b": levels["s1"], "s2b": levels["s2"], "s3b": levels["s3"], "lowb": levels["low"],
                 "lown": 1 - levels["low"]})
    nets.update({"eng": max(levels["s1"], levels["rboff"]), "phrb": levels["phr"],
                 "phrn": 1 - levels["phr"], "phib": levels["phi"], "strbb": levels["strb"], "rboffb": levels["rboff"]})
    lines = [".nodeset " + " ".join(f"v(xcore.{net})={level * vdd:g}" for net, level in nets.items())]
    if levels["rboff"]:
        lines.append(unbiased(vdd))
    return "\n".join(lines)


def unbiased(vdd):
    """Nodesets of the bias lines and the comparators with their bias off after LOCK.

    Their nets then hang on leakage, and from the biased values in the core the operating point
    needed source stepping or the transient fallback at ff. The values lie halfway between
    those of the locked state at ss_cold and at ff_hot, because either end alone needed source
    stepping at the other. The idle replica op-amp gets none: with its second string to VCM
    its nets settle by themselves, and fixed guesses for them needed source stepping at ff,
    -40 C and 1.08 V in the 760 kHz mode.
    """
    values = {"ibr": vdd - 0.1, "ibc": vdd - 0.1}
    for comparator in ("xcmpl", "xcmph", "xcmpm"):
        values.update({f"{comparator}.t1": 0.41, f"{comparator}.t2": 0.29, f"{comparator}.t3": 0.25,
                       f"{comparator}.lt": 0.19})
        values.update({f"{comparator}.{net}": 0 for net in ("s1n", "s1p", "s2n", "s2p")})
    return ".nodeset " + " ".join(f"v(xcore.{net})={value:g}" for net, value in values.items())


def core_instance():
    return ("XCORE VDD VSS INP INN OUTP OUTN VCM VREFP VREFN REFLP REFLN REFHP REFHN REFMP REFMN s1 s2 s3 low "
            "code4 code3 code2 code1 code0 lcode4 lcode3 lcode2 lcode1 lcode0 phr phi strb rboff decl dech decm "
            "puktune_core")


def includes(environment):
    return "\n".join([
        f".include {environment.header}",
        f".include {environment.netlist}",
        ".include spice/puktune_core.spice",
    ])


def transient(stop):
    return f"tran {PRINT_STEP} {stop} 0 {MAX_STEP}"


def strobe_times(release, stop):
    """tune_ctrl's strobes after a release of reset: the falling clock edge inside each HOLD.

    The logic settles for 16 rising edges, then each measurement takes three, RESET,
    INTEGRATE and HOLD, and the strobe rises half a period into HOLD.
    """
    edges = clock_edges()
    edges = edges[edges > release]
    if edges.size == 0:
        raise SimulationError(f"no clock edge after the release at {release:g} s")
    first = edges[0] + (model.SETTLE_CYCLES + 1.5) * CLOCK_PERIOD
    return first + model.CYCLES_PER_MEASUREMENT * CLOCK_PERIOD * np.arange(
        max(0, int((stop - first) // (model.CYCLES_PER_MEASUREMENT * CLOCK_PERIOD)) + 1))


def regeneration_ticks(releases, stop):
    """A square wave whose corners set a timepoint every regeneration step after each strobe."""
    count = int(round(REGENERATION_TIME / REGENERATION_STEP))
    corners = sorted(strobe + index * REGENERATION_STEP for release in releases
                     for strobe in strobe_times(release, stop) for index in range(count + 1))
    points = [(0.0, 0)] + [(time, index % 2) for index, time in enumerate(corners)]
    return "VTICK tick 0 PWL(" + " ".join(f"{time:.9g} {value}" for time, value in points) + ")\nRTICK tick 0 1k"


def tuning_deck(environment, mode, after_lock=AFTER_LOCK):
    """Reset, tune and lock in one transient, then stop a while after LOCK."""
    vdd = environment.vdd
    saved = " ".join(f"v({name})" for name in ("clk", "rst_n", "lock") + LOGIC_OUTPUTS + TRACES)
    return f"""* puktune tuning in mode {mode}
{includes(environment)}
.include benches/tune_ctrl.spice
* XSPICE lowers trtol to 1 by default, which tripled the run time for no change in VCOMP
* KLU: with the six extracted op-amps, Sparse 1.3 took six times longer for the same iterations.
* With KLU, one mismatch sample found no operating point until a 1 TOhm shunt sat at every node.
.option method=gear xtrtol=7 klu rshunt=1e12

{sources(mode)}
VINP inp_src 0 {VCM}
RINP inp_src INP 50
VINN inn_src 0 {VCM}
RINN inn_src INN 50

* Reference clock straight into the logic's input bridge, reset through 50 Ohm into a kit
* input buffer. Through a buffer, each clock edge cost the transient about 19 timepoints.
{clock_source(vdd)}
VRST rst_src 0 PWL(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 0.3e-9} {vdd})
RRST rst_src rst_pin 50
XRSTBUF rst_n rst_pin vdd_bench VSS sg13g2_buf_2

{core_instance()}
{start(mode, reset_levels(mode), vdd)}
XLOGIC vdd_bench VSS clk rst_n MODE1 MODE0 decl dech decm code4 code3 code2 code1 code0 phr phi strb rboff lock_int
+ s1 s2 s3 low lcode4 lcode3 lcode2 lcode1 lcode0 tune_ctrl_cosim
XLOCKBUF lock lock_int vdd_bench VSS sg13g2_buf_2
CLOCK lock 0 50f

* Timepoints through each comparator decision
{regeneration_ticks([RESET_RELEASE], STOP_TIME)}

.control
set filetype=ascii
save {saved} i(V{SUPPLY_NAME})
stop when v(lock) > {vdd / 2}
{transient(STOP_TIME)}
let finish = time[length(time) - 1] + {after_lock}
delete all
stop when time > $&finish
resume
write tune_{mode}.raw {saved} i(V{SUPPLY_NAME})
.endc
.end
"""


def static_logic(levels, vdd):
    """Hold the logic outputs at their locked levels."""
    return "\n".join(f"V{name.upper()} {name} 0 {levels[name] * vdd}" for name in LOGIC_OUTPUTS)


def small_signal_deck(environment, mode, levels, noise):
    """Frequency response, or input noise, with the locked code held on the core."""
    low, high = band(mode)
    if noise:
        # KLU has no noise analysis, so this deck keeps Sparse
        options = f".option {LOCKED_SHUNT}\n"
        analysis = f"""noise v(OUTP,OUTN) VIN dec 40 {low:g} {high * 22 / 21:g}
setplot noise1
write noise_{mode}.raw inoise_spectrum"""
    else:
        # KLU gave the same response as Sparse in a quarter of the time
        options = f".option klu {LOCKED_SHUNT}\n"
        first, last = (100, 100 * NOMINAL_CUTOFF[mode]) if mode in LOW_MODES else (1e3, 100e6)
        analysis = f"""ac dec 200 {first:g} {last:g}
write ac_{mode}.raw v(OUTP) v(OUTN)"""
    return f"""* puktune {"noise" if noise else "response"} in mode {mode}
{includes(environment)}
{options}
{sources(mode)}
* Differential input, source resistors kept out of the noise figure
VCMIN inn_src 0 {VCM}
VIN inp_src inn_src DC 0 AC 1
RINP inp_src INP 50 noisy=0
RINN inn_src INN 50 noisy=0

{static_logic(levels, environment.vdd)}
{core_instance()}
{start(mode, levels, environment.vdd)}

.control
set filetype=ascii
{analysis}
.endc
.end
"""


def band(mode):
    """The passband over which the input noise is averaged and the passband gain is read from."""
    return (LOW_REFERENCE_HZ if mode in LOW_MODES else measure.REFERENCE_HZ), NOMINAL_CUTOFF[mode]


def final_levels(plot, vdd):
    return {name: measure.logic_level(rawfile.vector(plot, f"v({name})")[-1], vdd) for name in LOGIC_OUTPUTS}


def tune(environment, mode, supply=True):
    """Run the tuning transient and return the locked logic levels and its figures.

    With supply, the transient runs on for 0.5 us after LOCK and gives the mean supply current
    over that time.
    """
    name = f"tune_{mode}"
    after_lock = AFTER_LOCK if supply else LEVELS_AFTER_LOCK
    run(environment.folder, name, tuning_deck(environment, mode, after_lock), [f"{name}.raw"])
    plot = rawfile.read_plot(environment.folder / f"{name}.raw")
    time_axis = rawfile.vector(plot, "time")
    vdd = environment.vdd
    cycles = measure.lock_cycles(time_axis, rawfile.vector(plot, "v(clk)"), rawfile.vector(plot, "v(rst_n)"),
                                 rawfile.vector(plot, "v(lock)"), vdd / 2)
    levels = final_levels(plot, vdd)
    code = sum(levels[f"code{bit}"] << bit for bit in range(5))
    figures = {"lock_cycles": cycles, "code": code}
    if supply:
        stop = time_axis[-1]
        current = -rawfile.vector(plot, f"i(v{SUPPLY_NAME})")
        figures["idd"] = measure.mean_current(time_axis, current, stop - AFTER_LOCK, stop)
    return levels, figures


def respond(environment, mode, levels, noise=True):
    """Run .ac, and .noise where asked, with the locked code, and return the filter figures."""
    run(environment.folder, f"response_{mode}", small_signal_deck(environment, mode, levels, False), [f"ac_{mode}.raw"])
    plot = rawfile.read_plot(environment.folder / f"ac_{mode}.raw")
    frequency = rawfile.vector(plot, "frequency").real
    gain = measure.gain_db(rawfile.vector(plot, "v(outp)") - rawfile.vector(plot, "v(outn)"))
    reference, _ = band(mode)
    cutoff = measure.cutoff_hz(frequency, gain, reference_hz=reference)
    figures = {
        "fc_hz": cutoff,
        "ripple_db": measure.ripple_db(frequency, gain, cutoff, start_hz=reference),
        "atten_db": measure.attenuation_db(frequency, gain, NOMINAL_CUTOFF[mode], reference_hz=reference),
        "gain_db": measure.gain_at(frequency, gain, reference),
    }
    if noise:
        run(environment.folder, f"noise_{mode}", small_signal_deck(environment, mode, levels, True), [f"noise_{mode}.raw"])
        noise = rawfile.read_plot(environment.folder / f"noise_{mode}.raw")
        figures["noise_nv"] = 1e9 * measure.noise_average(noise["frequency"], rawfile.vector(noise, "inoise_spectrum"),
                                                         *band(mode))
    return figures


def clock_edges():
    """Rising edges of the reference clock, the first half a period after the start."""
    return CLOCK_PERIOD / 2 + CLOCK_PERIOD * np.arange(round(CLOCK_SPAN / CLOCK_PERIOD))


def clock_source(vdd):
    """The reference clock as a PWL source with every corner listed.

    With large steps ngspice dropped the breakpoint at the top of a PULSE source's rising edge
    now and then, so the logic saw that edge up to 1.6 ns late and an integration window grew.
    A PWL source's corners were all kept.
    """
    corners = [(0.0, 0.0)]
    for edge in clock_edges():
        fall = edge + CLOCK_PERIOD / 2
        corners += [(edge - CLOCK_EDGE / 2, 0.0), (edge + CLOCK_EDGE / 2, vdd),
                    (fall - CLOCK_EDGE / 2, vdd), (fall + CLOCK_EDGE / 2, 0.0)]
    return "VCLK clk 0 PWL(" + " ".join(f"{time:.9g} {level:g}" for time, level in corners) + ")"


def prepare():
    """The run folder of a command bench, with ngspice's models and the compiled logic in place."""
    environment = Environment()
    environment.write_spiceinit()
    environment.link("build/rtl/tune_ctrl.vvp", "tune_ctrl.vvp")
    environment.link("benches/tune_ctrl_start.txt", "tune_ctrl_start.txt")
    return environment


def main():
    started = time.time()
    environment = prepare()
    print(f"tune bench at {environment.corner}, seed '{environment.seed}'", flush=True)

    # The noise and supply rows are judged without mismatch, so a mismatch sample skips the
    # noise run and stops its tuning transients soon after LOCK
    sample = bool(environment.seed)

    # Tune and measure each mode
    for mode in (0, 1):
        suffix = MODE_NAMES[mode]
        levels, tuned = tune(environment, mode, supply=mode == 0 and not sample)
        print(f"code_{suffix} = {tuned['code']}")
        print(f"lock_cycles = {tuned['lock_cycles']}")
        figures = respond(environment, mode, levels, noise=mode == 0 and not sample)
        if "idd" in tuned:
            print(f"idd_2m1_ma = {1e3 * tuned['idd']:.4f}")
        print(f"passband_gain_{suffix}_db = {figures['gain_db']:.3f}")
        print(f"fc_{suffix}_hz = {figures['fc_hz']:.6g}")
        print(f"ripple_{suffix}_db = {figures['ripple_db']:.4f}")
        print(f"atten_{suffix}_db = {figures['atten_db']:.3f}")
        # The noise row, which the specification judges on the extracted op-amp
        if mode == 0 and not sample:
            print(f"noise_2m1_nv = {figures['noise_nv']:.3f}")
        sys.stdout.flush()
    print(f"tune_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"tune bench failed: {error}", file=sys.stderr)
        sys.exit(1)
