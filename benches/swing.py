#!/usr/bin/env python3
"""Peak swing and distortion at the largest input"""

import argparse
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import tune  # noqa: E402
from puktune import measure, rawfile  # noqa: E402
from puktune.simulate import SimulationError, run  # noqa: E402

INPUT_PEAK = 0.17
# Tones of the 2.1 MHz mode below INT2's peak, which the .ac run finds; the other modes scale them
LOW_TONES = (210e3, 1.05e6)
MODE_SCALE = {mode: cutoff / tune.NOMINAL_CUTOFF[0] for mode, cutoff in tune.NOMINAL_CUTOFF.items()}
# The sharpest pole pair decays with about 0.73 us in the 2.1 MHz mode, so 9 us (scaled in the
# other modes) leaves about 5e-6 of the start transient
SETTLE_TIME = 9e-6
PERIODS = 6
STEPS_PER_PERIOD = 256
HARMONICS = 9
NODES = {
    "int1": ("xcore.xfilt.op1", "xcore.xfilt.on1"),
    "int2": ("xcore.xfilt.op2", "xcore.xfilt.on2"),
    "int3": ("xcore.xfilt.op3", "xcore.xfilt.on3"),
    "int4": ("xcore.xfilt.op4", "xcore.xfilt.on4"),
    "int5": ("outp", "outn"),
}


def circuit(environment, mode, levels, inputs):
    """The core with its locked code held and the input sources given, through the bench's resistors."""
    return f"""{tune.includes(environment)}

{tune.sources(mode)}
{inputs}
RINP inp_src INP 50
RINN inn_src INN 50

{tune.static_logic(levels, environment.vdd)}
{tune.core_instance()}
{tune.start(mode, levels, environment.vdd)}
"""


def saved_nodes():
    return " ".join(f"v({node})" for pair in NODES.values() for node in pair)


def response_deck(environment, mode, levels):
    """Small-signal gain from the differential input to every integrator output."""
    inputs = f"VINP inp_src 0 DC {tune.VCM} AC 0.5\nVINN inn_src 0 DC {tune.VCM} AC 0.5 180"
    low, high = 0.5 * MODE_SCALE[mode] * 2.1e6, 1.5 * MODE_SCALE[mode] * 2.1e6
    return f"""* puktune node response in mode {mode}
{circuit(environment, mode, levels, inputs)}
.control
set filetype=ascii
ac lin 401 {low:.6g} {high:.6g}
write nodes_{mode}.raw {saved_nodes()}
.endc
.end
"""


def tone_deck(environment, mode, levels, name, tone, start, step):
    """Transient at one tone, long enough for settling and the measured periods."""
    half = INPUT_PEAK / 2
    inputs = (f"VINP inp_src 0 SIN({tune.VCM} {half} {tone:.9g})\n"
              f"VINN inn_src 0 SIN({tune.VCM} {-half} {tone:.9g})")
    stop = start + PERIODS / tone
    return f"""* puktune swing at {tone:.6g} Hz in mode {mode}
{circuit(environment, mode, levels, inputs)}
* KLU, as in tune, where Sparse 1.3 took six times longer with the extracted op-amps, and the
* shunt of tune's locked decks, without which the operating point at ss_cold needed the fallback
.option reltol=1e-4 klu {tune.LOCKED_SHUNT}

.control
set filetype=ascii
save {saved_nodes()}
tran {step:.6g} {stop + step:.12g} 0 {step:.6g}
write {name}.raw {saved_nodes()}
.endc
.end
"""


def differential(plot, node):
    positive, negative = NODES[node]
    return rawfile.vector(plot, f"v({positive})") - rawfile.vector(plot, f"v({negative})")


def int2_peak(environment, mode, levels):
    """Frequency where INT2 peaks in .ac, rounded to 1 kHz."""
    name = f"nodes_{mode}"
    run(environment.folder, name, response_deck(environment, mode, levels), [f"{name}.raw"])
    plot = rawfile.read_plot(environment.folder / f"{name}.raw")
    frequency = rawfile.vector(plot, "frequency").real
    gain = np.abs(differential(plot, "int2"))
    peak = measure.peak_frequency(frequency, gain)
    print(f"info: INT2 peaks at {peak / 1e3:.1f} kHz with a gain of {gain.max():.3f} in .ac", flush=True)
    return round(peak, -3)


def swing_at(environment, mode, levels, index, tone):
    """Run one tone and return each node's peak differential swing and the output's THD."""
    name = f"tone_{mode}_{index}"
    period = 1 / tone
    start = np.ceil(SETTLE_TIME / MODE_SCALE[mode] / period) * period
    deck = tone_deck(environment, mode, levels, name, tone, start, period / STEPS_PER_PERIOD)
    run(environment.folder, name, deck, [f"{name}.raw"])
    plot = rawfile.read_plot(environment.folder / f"{name}.raw")
    time_axis = rawfile.vector(plot, "time")
    stop = start + PERIODS * period
    swings = {node: measure.peak(time_axis, differential(plot, node), start, stop) for node in NODES}
    distortion = measure.thd(time_axis, differential(plot, "int5"), tone, start, PERIODS, HARMONICS)
    return swings, distortion


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--low", action="store_true", help="the 100 kHz and 13 kHz modes instead of the high modes")
    modes = tune.LOW_MODES if parser.parse_args().low else (0, 1)
    started = time.time()
    environment = tune.prepare()
    print(f"swing bench at {environment.corner}, {INPUT_PEAK} V peak differential input", flush=True)

    # Tune each mode, then drive the locked filter at three tones. In the 13 kHz mode every string
    # switch is off, so its THD carries their leakage from the swinging taps.
    for mode in modes:
        suffix = tune.MODE_NAMES[mode]
        levels, tuned = tune.tune(environment, mode)
        print(f"code_{suffix} = {tuned['code']}", flush=True)
        tones = [tone * MODE_SCALE[mode] for tone in LOW_TONES] + [int2_peak(environment, mode, levels)]
        for index, tone in enumerate(tones, 1):
            swings, distortion = swing_at(environment, mode, levels, index, tone)
            print(f"tone_{suffix}_{index}_hz = {tone:.0f}")
            for node, value in swings.items():
                print(f"swing_{suffix}_{index}_{node}_mv = {1e3 * value:.2f}")
            print(f"thd_{suffix}_{index}_db = {20 * np.log10(distortion):.2f}", flush=True)
    print(f"swing_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"swing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
