"""Readers of the logic benches' output"""

import dataclasses
import os
import pathlib
import re

OUTPUT_BITS = 19
SUMMARY_PATTERNS = {
    "samples": re.compile(r"^samples: (\d+)$"),
    "searches": re.compile(r"^searches: (\d+), locked: (\d+)$"),
    "unknown": re.compile(r"^unknown bits: (\S+)"),
}
# A listed miss is printed and counted apart, and fails nothing
CHECK_PATTERN = re.compile(r"^check (pass|miss|listed) (\S+): (.+)$")
CHECK_END_PATTERN = re.compile(r"^checks end (\d+)$")


class BenchError(RuntimeError):
    """A logic bench that could not run or be read."""


def run_folder(name):
    """The folder that signoff gives the bench, or one under build/logic when run by hand."""
    root = pathlib.Path(__file__).resolve().parent.parent
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or root / "build/logic" / name)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


class LogicReadError(ValueError):
    """Output of a logic bench that can't be read."""


@dataclasses.dataclass
class ResetReading:
    samples: int
    searches: int
    locked: int
    unknown_bits: str

    @property
    def unknown_outputs(self):
        return self.unknown_bits.count("1")


@dataclasses.dataclass
class Check:
    passed: bool
    name: str
    detail: str
    listed: bool = False


def read_reset(text):
    """Read the summary of the reset test, and refuse anything incomplete."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        for key, pattern in SUMMARY_PATTERNS.items():
            match = pattern.match(line)
            if match:
                if key in found:
                    raise LogicReadError(f"'{line}' appears twice")
                found[key] = match.groups()
    missing = [key for key in SUMMARY_PATTERNS if key not in found]
    if missing:
        raise LogicReadError("no " + ", ".join(missing) + " line in the reset test's output")

    bits = found["unknown"][0]
    if len(bits) != OUTPUT_BITS or set(bits) - {"0", "1"}:
        raise LogicReadError(f"unknown bits '{bits}' is not {OUTPUT_BITS} binary digits")
    samples = int(found["samples"][0])
    searches, locked = (int(value) for value in found["searches"])
    if samples == 0:
        raise LogicReadError("the reset test took no samples")
    if searches == 0 or locked > searches:
        raise LogicReadError(f"{locked} of {searches} searches locked")
    return ResetReading(samples, searches, locked, bits)


def read_checks(text):
    """Read every check line and the closing count, which must agree."""
    checks = []
    closing = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if closing is not None:
            raise LogicReadError(f"line {number} follows the closing line: '{line}'")
        match = CHECK_PATTERN.match(line)
        if match:
            status = match.group(1)
            checks.append(Check(status == "pass", match.group(2), match.group(3), status == "listed"))
            continue
        match = CHECK_END_PATTERN.match(line)
        if match:
            closing = int(match.group(1))
            continue
        raise LogicReadError(f"line {number} is not a check: '{line}'")
    if closing is None:
        raise LogicReadError("no closing line, so the bench stopped early")
    if closing != len(checks):
        raise LogicReadError(f"the closing line counts {closing} checks, but {len(checks)} were read")
    if not checks:
        raise LogicReadError("the bench made no checks")
    return checks


def failures(checks):
    return sum(not check.passed and not check.listed for check in checks)


def listed(checks):
    return sum(check.listed for check in checks)
