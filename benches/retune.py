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


def retune_deck(environment, mode):
    """Tune, hold reset low again after LOCK, and tune once more in one transient."""
    vdd = environment.vdd
    deck = tune.tuning_deck(environment, mode)
    first = tune.RESET_RELEASE
    reset = (f"VRST rst_src 0 PWL(0 0 {first} 0 {first + EDGE} {vdd} {SECOND_RESET} {vdd} "
             f"{SECOND_RESET + EDGE} 0 {SECOND_RELEASE} 0 {SECOND_RELEASE + EDGE} {vdd})")
    lines = []
    for line in deck.splitlines():
        if line.startswith("VRST "):
            line = reset
        elif line.startswith("stop when") or line.startswith("let finish") or line.startswith("delete all") \
                or line == "resume":
            continue
        elif line.startswith("tran "):
            line = f"tran 0.1n {STOP_TIME} 0 {tune.MAX_STEP}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if reset not in text or f"tran 0.1n {STOP_TIME}" not in text:
        raise SimulationError("the tuning deck no longer has the reset source or transient that retune replaces")
    return text.replace(f"tune_{mode}.raw", f"retune_{mode}.raw")


def strobe_values(time_axis, strobe, vcomp, codes, vdd, start, stop):
    """VCOMP and the code at each strobe between two instants."""
    high = strobe > vdd / 2
    edges = np.nonzero(~high[:-1] & high[1:])[0] + 1
    edges = edges[(time_axis[edges] > start) & (time_axis[edges] < stop)]
    return [(int(codes[index]), float(vcomp[index])) for index in edges]


def main():
    started = time.time()
    environment = tune.prepare()
    mode = 0
    print(f"retune bench at {environment.corner}", flush=True)
    run(environment.folder, "retune", retune_deck(environment, mode), [f"retune_{mode}.raw"])

    plot = rawfile.read_plot(environment.folder / f"retune_{mode}.raw")
    time_axis = np.real(rawfile.vector(plot, "time"))
    vdd = environment.vdd
    levels = {name: np.real(rawfile.vector(plot, f"v({name})")) for name in tune.LOGIC_OUTPUTS + ("clk", "rst_n", "lock")}
    codes = sum((levels[f"code{bit}"] > vdd / 2).astype(int) << bit for bit in range(5))
    vcomp = 1e3 * np.real(rawfile.vector(plot, "v(xcore.voutp)") - rawfile.vector(plot, "v(xcore.voutn)"))

    # Compare the two searches measurement by measurement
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
    print(f"first search: {first}")
    print(f"second search: {second}")
    print(f"code_first = {first_code}")
    print(f"code_second = {second_code}")
    print(f"lock_cycles_first = {first_cycles}")
    print(f"lock_cycles_second = {second_cycles}")
    if [code for code, _ in first] == [code for code, _ in second]:
        change = max(abs(a - b) for (_, a), (_, b) in zip(first, second))
        print(f"vcomp_change_mv = {change:.3f}")
    else:
        print("the two searches measured different codes")
    print(f"retune_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"retune bench failed: {error}", file=sys.stderr)
        sys.exit(1)
