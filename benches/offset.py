#!/usr/bin/env python3
"""Comparator and replica offsets"""

import pathlib
import re
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import model as blocks  # noqa: E402
from puktune import measure, rawfile  # noqa: E402
from puktune.simulate import Environment, SimulationError, run  # noqa: E402

VCM = blocks.VCM
COMMON_MODE_STEP = 20e-3
SPAN = 4e-3
HALVINGS = 6
CHECK = 0.25e-3
# The common mode moves the threshold by well under the shift searches' own span
SHIFT_SPAN = 2e-3
SHIFT_HALVINGS = 6
# Mismatch is drawn in instance order, and the bias is the first instance of both decks
DRAW_PROBE = "@n.xbias.xm1.nsg13_lv_pmos[delvto]"
DRAW_LINE = re.compile(r"^" + re.escape(DRAW_PROBE) + r"\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


def with_draw_probe(deck):
    """Print the bias's first mismatch draw at the end of the deck's control section."""
    return deck.replace("\n.endc", f"\nprint {DRAW_PROBE}\n.endc", 1)


def read_draw(log_path):
    found = DRAW_LINE.findall(log_path.read_text())
    if len(found) != 1:
        raise SimulationError(f"{log_path}: the bias's mismatch draw was printed {len(found)} times")
    return float(found[0])


def checked_run(folder, name, deck, outputs):
    """Run a deck, and refuse an operating point that ngspice found only in a transient."""
    log_path = run(folder, name, deck, outputs)
    if "transient op started" in log_path.read_text().lower():
        raise SimulationError(f"{name}: no operating point was found, see {log_path}")
    return log_path


def searches(hold_common_mode, shift=True):
    """The offset at the replica's HOLD common mode, then the threshold at VCM and VCM +- 20 mV."""
    plan = [blocks.ComparatorSearch(hold_common_mode, SPAN, HALVINGS, CHECK)]
    if shift:
        plan += [
            blocks.ComparatorSearch(VCM, SHIFT_SPAN, SHIFT_HALVINGS, centred=True),
            blocks.ComparatorSearch(VCM + COMMON_MODE_STEP, SHIFT_SPAN, SHIFT_HALVINGS, centred=True),
            blocks.ComparatorSearch(VCM - COMMON_MODE_STEP, SHIFT_SPAN, SHIFT_HALVINGS, centred=True),
        ]
    return plan


def main():
    started = time.time()
    environment = Environment()
    environment.write_spiceinit()
    folder = environment.folder
    print(f"offset bench at {environment.corner}, seed '{environment.seed}'", flush=True)

    # Replica alone through one measurement
    replica_log = checked_run(folder, "replica", with_draw_probe(blocks.replica_deck(environment)), ["replica.raw"])
    vcomp, hold_common_mode, replica_offset = blocks.read_replica(folder)
    print(f"replica_offset_mv = {1e3 * replica_offset:.4f}")
    print(f"replica_common_mode_mv = {1e3 * hold_common_mode:.2f}")
    print(f"replica_vcomp_{blocks.REPLICA_CODE}_mv = {1e3 * vcomp:.3f}", flush=True)

    # Comparators at that common mode, then about VCM
    # The shift row is judged without mismatch, so a mismatch sample skips its 24 strobes.
    sample = bool(environment.seed)
    plan = searches(hold_common_mode, shift=not sample)
    comparator_log = checked_run(folder, "comparators", with_draw_probe(blocks.comparator_deck(environment, plan)),
                                 blocks.comparator_outputs(plan))
    if read_draw(replica_log) != read_draw(comparator_log):
        raise SimulationError("the bias drew different mismatch in the replica and comparator decks")
    strobes = blocks.read_searches(folder, environment.vdd, plan)
    thresholds = [blocks.search_thresholds(measurements) for measurements in strobes]

    # Offsets at the HOLD common mode
    for (name, _), offset in zip(blocks.COMPARATORS, thresholds[0]):
        print(f"cmp_{name}_offset_mv = {1e3 * offset:.4f}")
    print(f"cmp_offset_mv = {1e3 * thresholds[0][2]:.4f}")

    # Threshold shift with the input common mode
    if sample:
        print("info: mismatch sample, threshold shift with the common mode not searched")
    else:
        for index, (name, _) in enumerate(blocks.COMPARATORS):
            up = thresholds[2][index] - thresholds[1][index]
            down = thresholds[3][index] - thresholds[1][index]
            print(f"info: {name} comparator threshold moves {1e3 * up:+.3f} mV at VCM + 20 mV, "
                  f"{1e3 * down:+.3f} mV at VCM - 20 mV")
        print(f"cmp_cm_shift_mv = {1e3 * measure.common_mode_shift(thresholds[1], thresholds[2:]):.4f}")

    # Strobe kick and decision delay over the offset search, whose last strobes lie nearest the threshold
    print(f"cmp_kick_mv = {1e3 * max(strobe.kick for strobe in strobes[0]):.3f}")
    print(f"cmp_delay_ns = {1e9 * max(max(strobe.delays.values()) for strobe in strobes[0]):.3f}")
    print(f"offset_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
