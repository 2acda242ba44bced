#!/usr/bin/env python3
"""Tuning logic bench against the replica model"""

import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))
# The simulator's Python imports the test module from the runner's own path
sys.path.insert(0, str(BENCHES))

from puktune.logic import BenchError, LogicReadError, failures, listed, read_checks, run_folder  # noqa: E402

TEST_MODULE = "logic_bench_test"
TESTS = ("sweep", "reset_in_search", "retune_after_lock", "code_holds_until_retune", "beyond_range")
SOURCES = ("rtl/tune_ctrl.sv",)
SEED = 1


def simulate(folder):
    """Build tune_ctrl in Icarus and run every cocotb test of the module."""
    try:
        from cocotb_tools.check_results import get_results
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is missing: {error}") from error

    # Keep the model's numpy on one thread inside the simulator
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"

    for name in TESTS:
        (folder / f"checks_{name}.txt").unlink(missing_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)

    print(f"building tune_ctrl, log in {folder / 'build.log'}", flush=True)
    try:
        runner = get_runner("icarus")
        runner.build(sources=[ROOT / source for source in SOURCES], hdl_toplevel="tune_ctrl",
                     build_dir=folder / "sim_build", timescale=("1ns", "1ps"), always=True,
                     log_file=folder / "build.log")
        print(f"running {', '.join(TESTS)}, log in {folder / 'simulation.log'}", flush=True)
        runner.test(test_module=TEST_MODULE, hdl_toplevel="tune_ctrl", testcase=list(TESTS), seed=SEED,
                    build_dir=folder / "sim_build", test_dir=folder, results_xml=str(results),
                    extra_env={"LOGIC_CHECKS": str(folder)}, log_file=folder / "simulation.log")
    except (SystemExit, RuntimeError, OSError) as error:
        raise BenchError(f"the simulation failed ({error}), see {folder}") from error

    try:
        tests, failed = get_results(results)
    except (RuntimeError, OSError) as error:
        raise BenchError(f"no test results: {error}") from error
    if tests != len(TESTS) or failed:
        raise BenchError(f"{failed} of {tests} cocotb tests broke off ({len(TESTS)} expected), "
                         f"see {folder / 'simulation.log'}")


def main():
    folder = run_folder("logic_bench")
    started = time.time()
    simulate(folder)
    print(f"simulation took {time.time() - started:.0f} s")

    total = 0
    missed = 0
    noted = 0
    for name in TESTS:
        path = folder / f"checks_{name}.txt"
        if not path.is_file():
            raise BenchError(f"{path} was not written")
        try:
            checks = read_checks(path.read_text())
        except LogicReadError as error:
            raise BenchError(f"{path} not read: {error}") from error
        misses = failures(checks)
        listed_misses = listed(checks)
        print(f"{name}: {len(checks)} checks, {misses} missed, {listed_misses} listed")
        for check in checks:
            if not check.passed:
                print(f"  {'listed' if check.listed else 'miss'} {check.name}: {check.detail}")
        total += len(checks)
        missed += misses
        noted += listed_misses

    print(f"{total} checks in all")
    # Final codes other than the nearest-cutoff code, which gate nothing
    print(f"nearest_misses = {noted}")
    print(f"failures = {missed}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
