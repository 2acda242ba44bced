#!/usr/bin/env python3
"""Write doc/crossings.md from the swing and crossing runs"""

import argparse
import csv
import pathlib
import re
import sys
import tomllib

import swing

ROOT = pathlib.Path(__file__).resolve().parent.parent
DOCUMENT = ROOT / "doc/crossings.md"
LIMITS = ROOT / "signoff/puktune.limits.toml"
CROSSINGS = {
    "ff_low_supply": "fast devices at low supply",
    "ss_low_rc": "slow devices with R and C at their low end",
    "ff_high_rc": "fast devices with R and C at their high end",
    "tt_high_r": "typical devices with R at +10% and C typical, where the coarse search reverses in both modes",
}
BENCHES = ("tune", "tune_low", "stability", "startup", "offset", "common_mode")
NOMINAL = {"2m1": 2.1e6, "760k": 760e3, "100k": 100e3, "13k": 13e3}
MODES = {"2m1": "2.1 MHz", "760k": "760 kHz", "100k": "100 kHz", "13k": "13 kHz"}
# The modes that each tuning bench prints
TUNED = {"tune": ("2m1", "760k"), "tune_low": ("100k", "13k")}
TUNED_NAMES = {"tune": "2.1 / 0.76 MHz", "tune_low": "100 / 13 kHz"}
SWING_CORNERS = "tt,ss_cold,ff_hot"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def figures(folder):
    """Every 'name = number' line that a bench printed, by condition."""
    found = {}
    for log in sorted(folder.glob("spec/*/*/*.log")):
        if log.name not in ("command.log", "run.log"):
            continue
        values = found.setdefault(log.parent.name, {})
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                values.setdefault(match.group(1), match.group(2))
    return found


def rows(folder):
    """The rows of signoff's table: about, limit, worst, unit and status."""
    table = folder / "spec/table.md"
    if not table.is_file():
        return []
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")][2:]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    return [(about, limit, f"{worst} {unit}".strip(), status) for about, limit, worst, unit, _, _, _, status in cells]


def where(folder):
    """The corner and settings of a run, as signoff names them."""
    values = folder / "spec/values.csv"
    if values.is_file():
        with open(values) as handle:
            for row in csv.DictReader(handle):
                return row["where"]
    return ""


def op_amp_view(folders):
    """Name the op-amp netlist that the runs used."""
    views = {path.name.split(".")[1] for folder in folders for path in folder.glob("netlists/opamp.*.spice")}
    # signoff names the extracted netlist opamp.spice and says so in its first line
    for folder in folders:
        plain = folder / "netlists/opamp.spice"
        if plain.is_file() and "extracted" in plain.read_text().splitlines()[0]:
            views.add("extracted")
    if not views:
        return "an op-amp netlist that the runs did not record"
    if views == {"schematic"}:
        return "schematics of every cell, the op-amp included"
    return ("the op-amp's " + " and ".join(sorted(views)) + " netlist and the other cells as schematics "
            "(signoff's status reads \"on the schematic\" in these runs, which hold schematic cells beside the extracted op-amp)")


def source(folder):
    path = folder / "source.txt"
    return f"commit {path.read_text().strip()}" if path.is_file() else "an unrecorded commit"


def failure(log):
    """The last lines that signoff printed for a run that failed."""
    if not log.is_file():
        return "did not run"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    return "failed: " + (lines[-1] if lines else "no output")


def swing_section(folder):
    lines = ["## Peak swing at the largest input", ""]
    settles = ", ".join(f"{swing.SETTLE_TIME / swing.MODE_SCALE[mode] * 1e6:.3g} µs in the {MODES[suffix]} mode"
                        for mode, suffix in ((1, "760k"), (2, "100k"), (3, "13k")))
    lines.append(
        f"Each mode is tuned by its own logic run at the corner, as in `tune`, and the locked code is then held while "
        f"a sine of {swing.INPUT_PEAK} V peak differential at a common mode of 0.35 V drives INP and INN through 50 Ω "
        f"per side. The first two tones are {swing.LOW_TONES[0] / 2.1e6:g} and {swing.LOW_TONES[1] / 2.1e6:g} of the "
        f"nominal cutoff, and the third is the frequency at which INT2 peaks in an .ac run of the tuned filter. Each "
        f"tone settles for {swing.SETTLE_TIME * 1e6:g} µs ({settles}) and is "
        f"measured over the next {swing.PERIODS} whole periods at {swing.STEPS_PER_PERIOD} steps a period. The swing "
        f"is the peak differential voltage of each integrator's output, and THD takes harmonics 2 to "
        f"{swing.HARMONICS} of OUTP - OUTN.")
    lines.append("")
    found = figures(folder)
    if not found:
        lines += ["`make swing` has not been run, or it printed no figure.", ""]
        return lines
    lines.append(f"The figures come from `signoff sim signoff/puktune.toml swing swing_low --corner {SWING_CORNERS}` on "
                 f"{source(folder)}, with {op_amp_view([folder])}. Swings are in mV peak differential.")
    lines += ["", "| Corner | Mode | Code | Tone (kHz) | INT1 | INT2 | INT3 | INT4 | OUT | THD (dB) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for condition, values in sorted(found.items(), key=lambda item: (item[0] != "tt", item[0])):
        for suffix, mode in MODES.items():
            for index in (1, 2, 3):
                tone = values.get(f"tone_{suffix}_{index}_hz")
                if tone is None:
                    lines.append(f"| {condition} | {mode} | {values.get(f'code_{suffix}', '')} | not measured |"
                                 + " |" * 6)
                    continue
                swings = [values.get(f"swing_{suffix}_{index}_{node}_mv", "") for node in swing.NODES]
                lines.append(f"| {condition} | {mode} | {values.get(f'code_{suffix}', '')} | "
                             f"{float(tone) / 1e3:.1f} | " + " | ".join(swings)
                             + f" | {values.get(f'thd_{suffix}_{index}_db', '')} |")
    failed = [log for log in folder.glob("spec/swing*/*/command.log") if "swing_seconds" not in log.read_text()]
    for log in failed:
        lines += ["", f"The run at {log.parent.name} stopped early: {failure(log)}"]
    lines.append("")
    return lines


def printed_figures(run):
    """The figures of a bench whose rows need mismatch samples, as printed once."""
    values = {}
    for found in figures(run).values():
        values.update(found)
    shown = [f"{name} = {value}" for name, value in sorted(values.items()) if name.endswith("_mv")]
    return ", ".join(shown)


def error_text(value, nominal):
    """A printed cutoff as its error against nominal, or a dash where the run printed none."""
    if value is None:
        return "-"
    return f"{100 * (float(value) / nominal - 1):+.2f}%"


def opgrid_section(folder):
    lines = ["## Operating point over the grid", ""]
    lines.append(
        "`make opgrid` solves the operating point of the core alone (the `op` bench) at every combination of ss and "
        "ff, -40 and 85 °C, 1.08 and 1.32 V, and rppd and MIM at -15%, 0 and +15%, in both modes, with the logic "
        "at its levels while RST_N is low (reset) and after LOCK (locked), each with KLU and with Sparse. Every "
        "transistor bench fails a run whose operating point needed ngspice's transient fallback.")
    lines.append("")
    table = folder / "opgrid.md"
    if not table.is_file():
        lines += ["`make opgrid` has not been run.", ""]
        return lines
    lines += table.read_text().strip().splitlines() + [""]
    return lines


def crossing_section(folder):
    lines = ["## Crossings", ""]
    lines.append(
        "Each block's shortest bench runs once at every crossing below, with `signoff sim --at` on top of a corner "
        "and no mismatch samples. The crossings lie inside the specification's ranges of supply, temperature and "
        "R and C spread but outside the four corners of the sign-off.")
    lines.append("")
    runs = [folder / name / bench for name in CROSSINGS for bench in BENCHES]
    if not any(run.with_suffix(".log").is_file() for run in runs):
        lines += ["`make crossings` has not been run.", ""]
        return lines
    typical_only = [row["about"] for row in tomllib.loads(LIMITS.read_text())["spec"]
                    if "corners" in row and row["figure"].split(".")[0] in BENCHES]
    lines.append(f"The figures come from `make crossings` on {source(folder)}, with {op_amp_view(runs)}. "
                 f"At a crossing, signoff judges every row of a bench, so the rows that the specification gives at "
                 f"one corner only ({'; '.join(typical_only)}) are printed as figures there and bind nothing.")
    for name, description in CROSSINGS.items():
        conditions = [where(folder / name / bench) for bench in BENCHES]
        setting = next((condition for condition in conditions if condition), "")
        lines += ["", f"### {name}", "", f"{description[0].upper()}{description[1:]} ({setting or 'no run finished'}).", "",
                  "| Bench | Row | Limit | Value | Status |", "|---|---|---|---|---|"]
        for bench in BENCHES:
            run = folder / name / bench
            table = rows(run)
            if not table:
                printed = printed_figures(run)
                if printed:
                    lines.append(f"| {bench} | {printed} | | | printed; its rows are sigmas over mismatch samples, "
                                 f"which a crossing does not run |")
                else:
                    lines.append(f"| {bench} | | | | {failure(run.with_suffix('.log'))} |")
            for about, limit, value, status in table:
                lines.append(f"| {bench} | {about} | {limit} | {value} | {status} |")
            if bench in TUNED:
                for values in figures(run).values():
                    codes = " / ".join(values.get(f"code_{suffix}", "-") for suffix in TUNED[bench])
                    lines.append(f"| {bench} | Tuned code, {TUNED_NAMES[bench]} mode | | {codes} | printed |")
                    errors = " / ".join(error_text(values.get(f"fc_{suffix}_hz"), NOMINAL[suffix]) for suffix in TUNED[bench])
                    lines.append(f"| {bench} | Tuned cutoff against nominal, {TUNED_NAMES[bench]} mode | | {errors} | printed |")
    lines.append("")
    return lines


def sections(text):
    """The document's sections by heading, each with its lines up to the next heading of its level."""
    found = {}
    heading = None
    for line in text.splitlines():
        if line.startswith("## "):
            heading = line
            found[heading] = []
        if heading is not None:
            found[heading].append(line)
    return found


def kept(writer, folder, old):
    """A section written from its run folder, or the same section of the old document where that run is absent.

    Each target records its own run, so running one of them leaves the others' records in place.
    """
    lines = writer(folder)
    if folder.is_dir() or lines[0] not in old:
        return lines
    previous = old[lines[0]]
    return previous + ([""] if previous[-1] else [])


def incomplete_swing(folder):
    logs = sorted(folder.glob("spec/swing*/*/command.log"))
    if not logs:
        return [f"swing: no run in {folder}"]
    return [f"{log.parent.parent.name} at {log.parent.name} stopped: {failure(log)}" for log in logs
            if "swing_seconds" not in log.read_text()]


def incomplete_crossings(folder):
    problems = []
    for name in CROSSINGS:
        for bench in BENCHES:
            run = folder / name / bench
            if not rows(run) and not printed_figures(run):
                problems.append(f"{name}/{bench} did not run: {failure(run.with_suffix('.log'))}")
            for about, _, value, status in rows(run):
                if not status.startswith("met"):
                    print(f"{name}/{bench}: {about}: {value}, {status}")
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--swing", type=pathlib.Path, default=ROOT / "build/swing")
    parser.add_argument("--crossings", type=pathlib.Path, default=ROOT / "build/crossings")
    parser.add_argument("--opgrid", type=pathlib.Path, default=ROOT / "build/opgrid")
    parser.add_argument("--check", choices=("swing", "crossings"), help="exit 1 where this run is incomplete")
    arguments = parser.parse_args()

    # Write the document from whatever the two runs left
    lines = ["# Crossings and peak swing", "",
             "This file is generated by `benches/crossings.py` from the output of `make swing`, `make crossings` and "
             "`make opgrid`. Edit the generator rather than this file, and run the targets again to renew the figures.",
             ""]
    old = sections(DOCUMENT.read_text()) if DOCUMENT.is_file() else {}
    lines += kept(swing_section, arguments.swing.resolve(), old)
    lines += kept(crossing_section, arguments.crossings.resolve(), old)
    lines += kept(opgrid_section, arguments.opgrid.resolve(), old)
    DOCUMENT.write_text("\n".join(lines))
    print(f"wrote {DOCUMENT.relative_to(ROOT)}")

    # Fail where a run stopped or a bench did not run
    if arguments.check == "swing":
        problems = incomplete_swing(arguments.swing.resolve())
    elif arguments.check == "crossings":
        problems = incomplete_crossings(arguments.crossings.resolve())
    else:
        problems = []
    for problem in problems:
        print(problem)
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
