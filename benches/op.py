#!/usr/bin/env python3
"""Operating point of the core after reset"""

import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import tune  # noqa: E402
from puktune import measure, rawfile  # noqa: E402
from puktune.simulate import ACCEPTED_STARTS, STARTS, SimulationError, run, start_kind  # noqa: E402

# The tuning transient and the .ac deck solve with KLU, the .noise deck with Sparse, each with
# the shunt of its state
SOLVERS = {"klu": ".option klu", "sparse": ".option"}
SHUNTS = {"reset": "rshunt=1e12", "locked": tune.LOCKED_SHUNT}
# Logic levels while RST_N is low, and after LOCK with the replica bias off, at code 12
STATES = {"reset": tune.RESET_LEVELS, "locked": {**tune.RESET_LEVELS, "rboff": 1}}
LATCHES = (("decl", "xcore.lqn"), ("dech", "xcore.hqn"), ("decm", "xcore.mqn"))
OUTPUTS = {
    "int1": ("xcore.xfilt.op1", "xcore.xfilt.on1"),
    "int3": ("xcore.xfilt.op3", "xcore.xfilt.on3"),
    "int5": ("outp", "outn"),
    "replica": ("xcore.voutp", "xcore.voutn"),
}


def op_deck(environment, mode, state, solver):
    """The core as tune drives it, with the logic at the levels of one state."""
    levels = tune.mode_levels(mode, STATES[state])
    saved = " ".join(f"v({node})" for pair in LATCHES + tuple(OUTPUTS.values()) for node in pair)
    return f"""* puktune operating point in mode {mode}, {state}
{tune.includes(environment)}
{SOLVERS[solver]} {SHUNTS[state]}
{tune.sources(mode)}
VINP inp_src 0 {tune.VCM}
RINP inp_src INP 50
VINN inn_src 0 {tune.VCM}
RINN inn_src INN 50

{tune.static_logic(levels, environment.vdd)}
{tune.core_instance()}
{tune.start(mode, levels, environment.vdd)}

.control
set filetype=ascii
op
write op_{mode}_{state}_{solver}.raw {saved}
.endc
.end
"""


def check_state(plot, vdd, state):
    """Every decision latch at a rail, every biased output at VCM within 30 mV.

    The latches start cleared, but either state is a valid start, because the first strobe
    sets them. Gmin stepping can leave one halfway, which fails.
    """
    latches = []
    for decision, complement in LATCHES:
        level = float(np.real(rawfile.vector(plot, f"v({decision})")[0]))
        other = float(np.real(rawfile.vector(plot, f"v({complement})")[0]))
        if measure.logic_level(level, vdd) == measure.logic_level(other, vdd):
            raise SimulationError(f"latch {decision} is not at a state ({level:.3f} V, complement {other:.3f} V)")
        latches.append(f"{decision} {'set' if measure.logic_level(level, vdd) else 'cleared'}")
    common = {}
    for label, (positive, negative) in OUTPUTS.items():
        if label == "replica" and STATES[state]["rboff"]:
            continue
        common[label] = float(np.real(rawfile.vector(plot, f"v({positive})")[0]
                                      + rawfile.vector(plot, f"v({negative})")[0])) / 2
        if abs(common[label] - tune.VCM) > 30e-3:
            raise SimulationError(f"{label} output common mode {common[label]:.4f} V is off VCM")
    return latches, common


def main():
    started = time.time()
    environment = tune.prepare()
    print(f"op bench at {environment.corner}", flush=True)

    # Solve each mode in each state with both solvers and keep the worst start
    failures = []
    for mode in (0, 1):
        suffix = tune.MODE_NAMES[mode]
        worst = 0
        for state in STATES:
            for solver in SOLVERS:
                run_name = f"op_{mode}_{state}_{solver}"
                begin = time.time()
                try:
                    run(environment.folder, run_name, op_deck(environment, mode, state, solver), [f"{run_name}.raw"],
                        accepted=STARTS)
                    plot = rawfile.read_plot(environment.folder / f"{run_name}.raw")
                    latches, common = check_state(plot, environment.vdd, state)
                    kind = start_kind((environment.folder / f"{run_name}.log").read_text(errors="replace"))
                    summary = ", ".join(f"{label} {1e3 * value:.1f} mV" for label, value in common.items())
                    print(f"info: {run_name} reached by {kind} in {time.time() - begin:.0f} s, "
                          f"{', '.join(latches)}, output common mode {summary}", flush=True)
                except (SimulationError, rawfile.RawFileError, measure.MeasureError) as error:
                    log = environment.folder / f"{run_name}.log"
                    kind = start_kind(log.read_text(errors="replace")) if log.is_file() else "failed"
                    kind = kind if kind in ("fallback", "failed") else "failed"
                    print(f"info: {run_name} reached by {kind}: {error}", flush=True)
                worst = max(worst, STARTS.index(kind))
                if kind not in ACCEPTED_STARTS:
                    failures.append(f"{run_name} ({kind})")
        print(f"op_start_{suffix} = {worst}")
    print(f"op_seconds = {time.time() - started:.0f}")
    if failures:
        raise SimulationError("operating point needed the transient fallback or was not found: " + ", ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, rawfile.RawFileError) as error:
        print(f"op bench failed: {error}", file=sys.stderr)
        sys.exit(1)
