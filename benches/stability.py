#!/usr/bin/env python3
"""Loop stability bench"""

import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from puktune import rawfile  # noqa: E402
from puktune.simulate import ROOT, Environment, SimulationError, run  # noqa: E402

DECK = ROOT / "benches/stability.sp"
# What the deck prints for signoff: figures and info lines
PRINTED = re.compile(r"^(info: .*|[a-z0-9_]+ = \S+)$")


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


def operating_point(environment, title, circuit):
    """Solve the deck's operating point once from its own nodesets, and return every node voltage."""
    deck = [title] + includes(environment) + circuit + [".control", "set filetype=ascii", "op", "write op.raw all",
                                                         ".endc", ".end"]
    run(environment.folder, "op", "\n".join(deck) + "\n", ["op.raw"])
    plot = rawfile.read_plot(environment.folder / "op.raw")
    # Device-internal nodes carry a '#' and take no nodeset
    voltages = {name: float(np.real(np.asarray(value).ravel()[0])) for name, value in plot.items()
                if name.startswith("v(") and "#" not in name}
    if not voltages:
        raise SimulationError("the operating point gave no node voltage")
    return voltages


def main():
    started = time.time()
    environment = Environment()
    environment.write_spiceinit()
    print(f"stability bench at {environment.corner}", flush=True)
    title, circuit, control = split(DECK.read_text())

    # Every ac analysis solves the operating point again, which took about 10 s at ff_hot from the
    # deck's own nodesets. Started at the solution of one .op, it takes a few iterations.
    voltages = operating_point(environment, title, circuit)
    names = sorted(voltages)
    nodesets = [".nodeset " + " ".join(f"{name}={voltages[name]:.9g}" for name in names[index:index + 8])
                for index in range(0, len(names), 8)]
    deck = [title] + includes(environment) + without_nodesets(circuit) + nodesets + control
    log_path = run(environment.folder, "loops", "\n".join(deck) + "\n")

    # Pass on what the deck prints
    printed = [line.strip() for line in log_path.read_text().splitlines() if PRINTED.match(line.strip())]
    if not any(line.startswith("dm_pm_deg = ") for line in printed):
        raise SimulationError(f"the deck printed no loop margin, see {log_path}")
    print("\n".join(printed))
    print(f"stability_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, rawfile.RawFileError) as error:
        print(f"stability bench failed: {error}", file=sys.stderr)
        sys.exit(1)
