#!/usr/bin/env python3
"""Operating point check of a deck bench"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from puktune.simulate import SimulationError, check_start  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR is unset")
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        raise SimulationError(f"{log} is missing")
    kind = check_start("run", log)
    way = "directly" if kind == "direct" else f"by {kind} stepping"
    print(f"info: the worst operating point of {log} was reached {way}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"operating point check failed: {error}", file=sys.stderr)
        sys.exit(1)
