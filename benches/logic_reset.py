#!/usr/bin/env python3
"""Tuning logic reset test"""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from puktune.logic import BenchError, LogicReadError, run_folder, read_reset  # noqa: E402

SOURCES = ("benches/logic_reset.sv", "rtl/tune_ctrl.sv")
# Four replica scales in each of the four modes
SEARCHES = 16
# A bound on a hung simulation only, which takes well under a second
SIMULATION_TIMEOUT = 120


def run_step(command, folder, log_name):
    print("running " + " ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=SIMULATION_TIMEOUT)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is missing: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} ran past {SIMULATION_TIMEOUT} s") from error
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited {result.returncode}, see {folder / log_name}:\n{output}")
    return output


def main():
    folder = run_folder("logic_reset")
    binary = folder / "logic_reset.vvp"
    binary.unlink(missing_ok=True)
    sources = [str(ROOT / source) for source in SOURCES]
    run_step(["iverilog", "-g2012", "-o", str(binary)] + sources, folder, "compile.log")
    output = run_step(["vvp", "-n", str(binary)], folder, "simulation.log")
    print(output, end="", flush=True)

    try:
        reading = read_reset(output)
    except LogicReadError as error:
        raise BenchError(f"reset test output not read: {error}") from error
    print(f"unknown_outputs = {reading.unknown_outputs}")
    if reading.searches != SEARCHES:
        raise BenchError(f"{reading.searches} searches ran, {SEARCHES} expected")
    if reading.locked != reading.searches:
        raise BenchError(f"only {reading.locked} of {reading.searches} searches reached LOCK")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        sys.exit(1)
