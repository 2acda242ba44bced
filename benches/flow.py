#!/usr/bin/env python3
"""Physical flow bench of the tuning logic"""

import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from puktune.flowreport import FlowReportError, figures  # noqa: E402

WORK = ROOT / "build/flow"
STAGE_PATH = "ihp-sg13g2/tune_ctrl/base"
LAYOUT_FILES = ("6_final.odb", "6_final.gds")


def main():
    # Run the flow from a clean work folder
    print("flow: running flow/run.sh", flush=True)
    start = time.monotonic()
    result = subprocess.run(["bash", str(ROOT / "flow/run.sh")], cwd=ROOT)
    if result.returncode != 0:
        print(f"flow: flow/run.sh exited with status {result.returncode}")
        return 1
    print(f"flow: flow took {time.monotonic() - start:.0f} s")

    # Check that the routed layout was written
    results = WORK / "results" / STAGE_PATH
    missing = [name for name in LAYOUT_FILES if not (results / name).is_file()]
    if missing:
        print(f"flow: {', '.join(missing)} missing in {results}")
        return 1

    # Read the final reports
    try:
        values = figures(WORK / "reports" / STAGE_PATH, WORK / "logs" / STAGE_PATH)
    except FlowReportError as error:
        print(f"flow: {error}")
        return 1

    print(f"flow: die {values['die_area_um2']:.0f} um2, {values['cells']:.0f} cells")
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
