#!/usr/bin/env python3
"""Loop stability bench"""

import pathlib
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from puktune import rawfile  # noqa: E402
from puktune.simulate import ROOT, Environment, SimulationError, run  # noqa: E402

DECK = ROOT / "benches/stability.sp"
# What the deck prints for signoff: figures and info lines
PRINTED = re.compile(r"^(info: .*|[a-z0-9_]+ = \S+)$")
# The 760 kHz mode differs from the 2.1 MHz mode only in the strings' switches, so the loops
# are shown in the 2.1 MHz mode and in both low modes, whose feedback plates are twelve times larger
MODES = {"2m1": "ms1=1 ms2=0 ms3=0 mlow=0", "100k": "ms1=0 ms2=1 ms3=0 mlow=1", "13k": "ms1=0 ms2=0 ms3=0 mlow=1"}
MODE_PARAMETERS = ".param ms1=1 ms2=0 ms3=0 mlow=0"
# Per-loop figures of the low modes carry the mode, and the worst-case figures keep their names
LOOP_FIGURE = re.compile(r"^((?:dm|cm)_(?:pm|ugf)_\w+?_code\d+)(_deg|_mhz) = ")


def split(text):
    """Title, circuit lines and control section of the deck."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.strip() == ".control"), None)
    if start is None or not lines or lines[0].startswith("."):
        raise SimulationError(f"{DECK} needs a title line and a .control section")
    return lines[0], lines[1:start], lines[start:]


def without_nodesets(lines):
    """The circuit lines less every .nodeset card and its continuation lines."""
    kept = []
    inside = False
    for line in lines:
        if line.lower().startswith(".nodeset"):
            inside = True
            continue
        if inside and line.startswith("+"):
            continue
        inside = False
        kept.append(line)
    return kept


def includes(environment):
    return [f".include {environment.header}", f".include {environment.netlist}"]


def operating_point(environment, title, circuit, name="op"):
    """Solve the deck's operating point once from its own nodesets, and return every node voltage."""
    deck = [title] + includes(environment) + circuit + [".control", "set filetype=ascii", "op",
                                                         f"write {name}.raw all", ".endc", ".end"]
    run(environment.folder, name, "\n".join(deck) + "\n", [f"{name}.raw"])
    plot = rawfile.read_plot(environment.folder / f"{name}.raw")
    # Device-internal nodes carry a '#' and take no nodeset
    voltages = {name: float(np.real(np.asarray(value).ravel()[0])) for name, value in plot.items()
                if name.startswith("v(") and "#" not in name}
    if not voltages:
        raise SimulationError("the operating point gave no node voltage")
    return voltages


def in_mode(circuit, mode):
    """The circuit lines with the mode's string switches and LOW."""
    if sum(line.strip() == MODE_PARAMETERS for line in circuit) != 1:
        raise SimulationError(f"{DECK} needs exactly one line '{MODE_PARAMETERS}'")
    return [f".param {MODES[mode]}" if line.strip() == MODE_PARAMETERS else line for line in circuit]


def named(line, mode):
    """A printed line, with the mode put into each loop's own figure outside the 2.1 MHz mode."""
    if mode == "2m1":
        return line
    return LOOP_FIGURE.sub(lambda match: f"{match.group(1)}_{mode}{match.group(2)} = ", line)


def loops(environment, title, circuit, control, mode):
    """Solve one mode's operating point, run its loops from it and return what the deck printed."""
    # Every ac analysis solves the operating point again, which took about 10 s at ff_hot from
    # the deck's own nodesets. Started at the solution of one .op, it takes a few iterations.
    lines = in_mode(circuit, mode)
    voltages = operating_point(environment, title, lines, f"op_{mode}")
    names = sorted(voltages)
    nodesets = [".nodeset " + " ".join(f"{name}={voltages[name]:.9g}" for name in names[index:index + 8])
                for index in range(0, len(names), 8)]
    deck = [title] + includes(environment) + without_nodesets(lines) + nodesets + control
    log_path = run(environment.folder, f"loops_{mode}", "\n".join(deck) + "\n")
    printed = [line.strip() for line in log_path.read_text().splitlines() if PRINTED.match(line.strip())]
    if not any(line.startswith("dm_pm_deg = ") for line in printed):
        raise SimulationError(f"the deck printed no loop margin in the {mode} mode, see {log_path}")
    return printed


def main():
    started = time.time()
    environment = Environment()
    environment.write_spiceinit()
    print(f"stability bench at {environment.corner}", flush=True)
    title, circuit, control = split(DECK.read_text())

    # Run the modes side by side, one single-threaded ngspice each, because the bench's three
    # modes made it the last run to finish in the sign-off
    with ThreadPoolExecutor(max_workers=len(MODES)) as pool:
        runs = {mode: pool.submit(loops, environment, title, circuit, control, mode) for mode in MODES}

    # Pass on what the deck printed, mode by mode
    for mode, result in runs.items():
        print(f"info: loops in the {mode} mode")
        print("\n".join(named(line, mode) for line in result.result()), flush=True)
    print(f"stability_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, rawfile.RawFileError) as error:
        print(f"stability bench failed: {error}", file=sys.stderr)
        sys.exit(1)
