#!/usr/bin/env python3
"""Low-mode tuning bench"""

import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import tune  # noqa: E402
from puktune import measure, rawfile  # noqa: E402
from puktune.simulate import SimulationError  # noqa: E402


def strobes(environment, mode):
    """The code and the replica's differential output at each strobe of a mode's tuning transient."""
    plot = rawfile.read_plot(environment.folder / f"tune_{mode}.raw")
    vcomp = np.real(rawfile.vector(plot, "v(xcore.voutp)") - rawfile.vector(plot, "v(xcore.voutn)"))
    bits = [np.real(rawfile.vector(plot, f"v(code{bit})")) for bit in range(4, -1, -1)]
    return measure.strobe_samples(np.real(rawfile.vector(plot, "time")), np.real(rawfile.vector(plot, "v(strb)")),
                                  vcomp, bits, environment.vdd)


def tuned(environment, mode):
    """Tune one low mode, supply current after LOCK included, and measure it."""
    levels, tuning = tune.tune(environment, mode)
    return tuning, strobes(environment, mode), tune.respond(environment, mode, levels)


def main():
    started = time.time()
    environment = tune.prepare()
    print(f"tune_low bench at {environment.corner}", flush=True)

    # Tune and measure both low modes side by side, one single-threaded ngspice each
    with ThreadPoolExecutor(max_workers=len(tune.LOW_MODES)) as pool:
        runs = {mode: pool.submit(tuned, environment, mode) for mode in tune.LOW_MODES}

    samples = {}
    for mode, result in runs.items():
        tuning, samples[mode], figures = result.result()
        suffix = tune.MODE_NAMES[mode]
        print(f"code_{suffix} = {tuning['code']}")
        print(f"lock_cycles_{suffix} = {tuning['lock_cycles']}")
        print(f"idd_{suffix}_ma = {1e3 * tuning['idd']:.4f}")
        print(f"passband_gain_{suffix}_db = {figures['gain_db']:.3f}")
        print(f"fc_{suffix}_hz = {figures['fc_hz']:.6g}")
        print(f"ripple_{suffix}_db = {figures['ripple_db']:.4f}")
        print(f"atten_{suffix}_db = {figures['atten_db']:.3f}")
        print(f"noise_{suffix}_nv = {figures['noise_nv']:.3f}")
        sys.stdout.flush()

    # Both low modes put the replica in the same state, so each strobe sees the same VCOMP
    first, second = (samples[mode] for mode in tune.LOW_MODES)
    difference, compared = measure.mode_difference(first, second)
    print(f"info: {compared} strobes at the same code in both low modes")
    print(f"vcomp_mode_difference_mv = {1e3 * difference:.4f}")
    print(f"tune_low_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"tune_low bench failed: {error}", file=sys.stderr)
        sys.exit(1)
