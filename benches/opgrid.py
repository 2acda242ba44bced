#!/usr/bin/env python3
"""Table of the op bench over the corner grid"""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from puktune.simulate import GRID_STARTS, STARTS  # noqa: E402

COLUMNS = (("0", "reset", "2.1 MHz, reset"), ("0", "locked", "2.1 MHz, locked"), ("1", "reset", "760 kHz, reset"),
           ("1", "locked", "760 kHz, locked"))
SOLVERS = ("klu", "sparse")
VERDICT = re.compile(r"^info: op_([01])_([a-z]+)_([a-z]+) reached by ([a-z]+)\b")
PROCESSES = {"ss": "ss", "ff": "ff"}


def point_name(name):
    """Process, temperature, supply, sheet resistance and area capacitance of one point folder."""
    parts = name.split("_")
    if len(parts) != 5 or parts[0] not in PROCESSES:
        raise ValueError(f"{name} is not a grid point")
    process, temperature, supply, sheet, area = parts
    return process, float(temperature), float(supply), float(sheet), float(area)


def verdicts(folder):
    """The start of every run of one point, as the op bench printed it."""
    logs = sorted(folder.glob("spec/op/*/command.log"))
    if len(logs) != 1:
        return {}
    found = {}
    for line in logs[0].read_text(errors="replace").splitlines():
        match = VERDICT.match(line.strip())
        if match:
            mode, state, solver, kind = match.groups()
            if kind not in STARTS:
                raise ValueError(f"{logs[0]}: unknown start '{kind}'")
            found[(mode, state, solver)] = kind
    return found


def kinds(found, mode, state):
    return [found.get((mode, state, solver), "missing") for solver in SOLVERS]


def cell(found, mode, state):
    """One entry: the start, or each solver's where they differ."""
    kinds_found = kinds(found, mode, state)
    if kinds_found[0] == kinds_found[1]:
        return kinds_found[0]
    return ", ".join(f"{kind} ({solver})" for kind, solver in zip(kinds_found, ("KLU", "Sparse")))


def table(grid):
    """Markdown rows of every point and the number of entries that are not accepted."""
    lines = ["| Process | Temperature | Supply | rppd sheet | MIM area | " + " | ".join(c[2] for c in COLUMNS) + " |",
             "|---|---|---|---|---|" + "---|" * len(COLUMNS)]
    misses = 0
    points = sorted((point_name(path.name), path) for path in grid.iterdir() if path.is_dir())
    if not points:
        raise ValueError(f"{grid} holds no grid point")
    for (process, temperature, supply, sheet, area), path in points:
        found = verdicts(path)
        cells = []
        for mode, state, _ in COLUMNS:
            cells.append(cell(found, mode, state))
            misses += sum(kind not in GRID_STARTS for kind in kinds(found, mode, state))
        lines.append(f"| {process} | {temperature:g} °C | {supply:.2f} V | {sheet:g} Ω/sq | {area * 1e15:g} fF/µm² | "
                     + " | ".join(cells) + " |")
    return lines, misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--grid", required=True, type=pathlib.Path)
    parser.add_argument("--source", required=True)
    args = parser.parse_args()

    print(f"reading the op runs in {args.grid}", flush=True)
    lines, misses = table(args.grid / "points")
    text = "\n".join([f"Operating point of puktune_core, op bench, {args.source}.", "",
                      "The core is held at code 12 with the logic at its levels while RST_N is low (reset) or "
                      "after LOCK with the replica bias off (locked). Each entry is how ngspice reached the point "
                      "with KLU and with Sparse: directly, by gmin stepping, by source stepping, by its transient "
                      "fallback, or not at all (failed, which includes a decision latch left halfway or a "
                      "biased output off VCM).", ""] + lines) + "\n"
    (args.grid / "opgrid.md").write_text(text)
    print(text)
    if misses:
        print(f"{misses} runs needed more than gmin stepping or left no verdict", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"op grid table failed: {error}", file=sys.stderr)
        sys.exit(1)
