#!/usr/bin/env python3
"""Re-tune from LOCK on the transistors"""

import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import tune  # noqa: E402
from puktune import measure, rawfile  # noqa: E402
from puktune.simulate import SimulationError, run  # noqa: E402

# RST_N is low again for 1 us, a tenth of the pin rule, from well after the first LOCK
SECOND_RESET = 3.0e-6
SECOND_RELEASE = 4.0e-6
STOP_TIME = 7.0e-6
EDGE = 0.3e-9
# MODE steps halfway through the second reset
MODE_STEP = 3.5e-6


def retune_deck(environment, first_mode, second_mode):
    """Tune, hold reset low again after LOCK, set the second mode and tune once more in one transient."""
    vdd = environment.vdd
    deck = tune.tuning_deck(environment, first_mode)
    first = tune.RESET_RELEASE
    reset = (f"VRST rst_src 0 PWL(0 0 {first} 0 {first + EDGE} {vdd} {SECOND_RESET} {vdd} "
             f"{SECOND_RESET + EDGE} 0 {SECOND_RELEASE} 0 {SECOND_RELEASE + EDGE} {vdd})")
    def mode_source(bit):
        first_level, second_level = (first_mode >> bit & 1) * vdd, (second_mode >> bit & 1) * vdd
        return (f"VMODE{bit} mode{bit}_src 0 PWL(0 {first_level} {MODE_STEP} {first_level} "
                f"{MODE_STEP + EDGE} {second_level})")
    transient = tune.transient(STOP_TIME)
    lines = []
    replaced = set()
    for line in deck.splitlines():
        if line.startswith("VRST "):
            line = reset
            replaced.add("reset")
        elif line.startswith(("VMODE1 ", "VMODE0 ")):
            bit = int(line[5])
            line = mode_source(bit)
            replaced.add(f"mode{bit}")
        elif line.startswith("VTICK "):
            line = tune.regeneration_ticks([first, SECOND_RELEASE], STOP_TIME).splitlines()[0]
            replaced.add("ticks")
        elif line.startswith("stop when") or line.startswith("let finish") or line.startswith("delete all") \
                or line == "resume":
            continue
        elif line.startswith("tran "):
            line = transient
            replaced.add("transient")
        lines.append(line)
    if replaced != {"reset", "mode1", "mode0", "ticks", "transient"}:
        raise SimulationError("the tuning deck no longer has the reset, mode, tick or transient lines that retune replaces")
    return ("\n".join(lines) + "\n").replace(f"tune_{first_mode}.raw", f"retune_{first_mode}{second_mode}.raw")


def strobe_values(time_axis, strobe, vcomp, codes, vdd, start, stop):
    """VCOMP and the code at each strobe between two instants."""
    high = strobe > vdd / 2
    edges = np.nonzero(~high[:-1] & high[1:])[0] + 1
    edges = edges[(time_axis[edges] > start) & (time_axis[edges] < stop)]
    return [(int(codes[index]), float(vcomp[index])) for index in edges]


def searches(environment, first_mode, second_mode):
    """Run one re-tune, print both searches strobe by strobe, and return the second."""
    name = f"retune_{first_mode}{second_mode}"
    run(environment.folder, name, retune_deck(environment, first_mode, second_mode), [f"{name}.raw"])
    plot = rawfile.read_plot(environment.folder / f"{name}.raw")
    time_axis = np.real(rawfile.vector(plot, "time"))
    vdd = environment.vdd
    levels = {name: np.real(rawfile.vector(plot, f"v({name})")) for name in tune.LOGIC_OUTPUTS + ("clk", "rst_n", "lock")}
    codes = sum((levels[f"code{bit}"] > vdd / 2).astype(int) << bit for bit in range(5))
    vcomp = 1e3 * np.real(rawfile.vector(plot, "v(xcore.voutp)") - rawfile.vector(plot, "v(xcore.voutn)"))

    first = strobe_values(time_axis, levels["strb"], vcomp, codes, vdd, 0, SECOND_RESET)
    second = strobe_values(time_axis, levels["strb"], vcomp, codes, vdd, SECOND_RELEASE, STOP_TIME)
    if not first or not second:
        raise measure.MeasureError("a search made no measurement")
    after = time_axis > SECOND_RESET
    second_cycles = measure.lock_cycles(time_axis[after], levels["clk"][after], levels["rst_n"][after],
                                        levels["lock"][after], vdd / 2)
    first_cycles = measure.lock_cycles(time_axis, levels["clk"], levels["rst_n"], levels["lock"], vdd / 2)
    first_code = int(codes[np.searchsorted(time_axis, SECOND_RESET) - 1])
    second_code = int(codes[-1])
    suffix = f"{tune.MODE_NAMES[first_mode]}_{tune.MODE_NAMES[second_mode]}"
    print(f"{suffix}: first search {first}")
    print(f"{suffix}: second search {second}")
    print(f"code_first_{suffix} = {first_code}")
    print(f"code_second_{suffix} = {second_code}")
    print(f"lock_cycles_first_{suffix} = {first_cycles}")
    print(f"lock_cycles_second_{suffix} = {second_cycles}")
    if first_mode == second_mode:
        compare(suffix, first, second)
    sys.stdout.flush()
    return second


def compare(suffix, reference, searched):
    """Largest VCOMP difference between two searches that measured the same codes."""
    if [code for code, _ in reference] == [code for code, _ in searched]:
        change = max(abs(a - b) for (_, a), (_, b) in zip(reference, searched))
        print(f"vcomp_change_{suffix}_mv = {change:.3f}")
    else:
        print(f"info: {suffix}: the two searches measured different codes")


def fresh_search(environment, mode):
    """A tuning transient from power-up in one mode, strobe by strobe."""
    tune.tune(environment, mode, supply=False)
    plot = rawfile.read_plot(environment.folder / f"tune_{mode}.raw")
    time_axis = np.real(rawfile.vector(plot, "time"))
    vdd = environment.vdd
    codes = sum((np.real(rawfile.vector(plot, f"v(code{bit})")) > vdd / 2).astype(int) << bit for bit in range(5))
    vcomp = 1e3 * np.real(rawfile.vector(plot, "v(xcore.voutp)") - rawfile.vector(plot, "v(xcore.voutn)"))
    search = strobe_values(time_axis, np.real(rawfile.vector(plot, "v(strb)")), vcomp, codes, vdd, 0, time_axis[-1])
    print(f"{tune.MODE_NAMES[mode]} from power-up: {search}")
    print(f"code_fresh_{tune.MODE_NAMES[mode]} = {int(codes[-1])}")
    return search


def main():
    started = time.time()
    environment = tune.prepare()
    print(f"retune bench at {environment.corner}", flush=True)

    # Same mode again, then MODE changes from 2.1 MHz to 760 kHz and to 13 kHz, each against a tuning
    # from power-up in the new mode
    searches(environment, 0, 0)
    for second_mode in (1, 3):
        changed = searches(environment, 0, second_mode)
        compare(f"2m1_{tune.MODE_NAMES[second_mode]}_fresh", fresh_search(environment, second_mode), changed)
    print(f"retune_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"retune bench failed: {error}", file=sys.stderr)
        sys.exit(1)
