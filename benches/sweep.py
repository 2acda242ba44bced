#!/usr/bin/env python3
"""Tuned cutoff error over the R and C range and over offset draws, on the model"""

import argparse
import csv
import json
import os
import pathlib
import statistics
import sys

# One thread, as every run here
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from puktune import model  # noqa: E402

SPREAD = 0.15
POINTS = 31
DRAWS = 1000
OFFSET_STRIDE = 5
SEED = 20261223


class SweepError(ValueError):
    """Inputs that the sweep cannot use."""


def offset_sigmas(values_path):
    """Comparator and op-amp offset sigma, in volts, from an offset run's values.

    signoff run writes each row's sigma, and signoff sim each sample's value.
    """
    samples = {"cmp_offset": [], "replica_offset": []}
    sigmas = {}
    with open(values_path) as handle:
        for row in csv.DictReader(handle):
            name = row.get("row")
            if name not in samples:
                continue
            if row.get("unit") != "mV":
                raise SweepError(f"{values_path}: {name} is in {row.get('unit')!r}, not mV")
            value = float(row["value"]) * 1e-3
            if "sigma" in row.get("where", ""):
                sigmas[name] = value
            else:
                samples[name].append(value)
    for name, values in samples.items():
        if name not in sigmas:
            if len(values) < 2:
                raise SweepError(f"{values_path} holds {len(values)} samples of {name} and no sigma")
            sigmas[name] = statistics.stdev(values)
    return sigmas["cmp_offset"], sigmas["replica_offset"]


def error_pct(cutoff, mode):
    return 100 * (cutoff / model.NOMINAL_CUTOFF[mode] - 1)


def summary(errors):
    errors = np.asarray(errors)
    return {
        "worst_pct": float(errors[np.argmax(np.abs(errors))]),
        "mean_pct": float(np.mean(errors)),
        "sigma_pct": float(np.std(errors, ddof=1)),
        "within_5_pct": float(np.mean(np.abs(errors) <= 5.0)),
        "within_3_pct": float(np.mean(np.abs(errors) <= 3.0)),
    }


def grid(parameters, mode):
    """Tuned code and cutoff error at every point of the R and C grid."""
    scales = np.linspace(1 - SPREAD, 1 + SPREAD, POINTS)
    codes = np.zeros((POINTS, POINTS), dtype=int)
    errors = np.zeros((POINTS, POINTS))
    cycles = 0
    for i, r_scale in enumerate(scales):
        for j, c_scale in enumerate(scales):
            scaled = parameters.scaled(r_scale, c_scale)
            result = model.search(model.Replica(scaled, mode))
            codes[i, j] = result.code
            errors[i, j] = error_pct(model.cutoff(scaled, mode, result.code), mode)
            cycles = max(cycles, result.cycles)
        print(f"sweep: mode {mode}, R at {100 * (r_scale - 1):+.1f}% done", flush=True)
    return scales, codes, errors, cycles


def draws(parameters, mode, cmp_sigma, opamp_sigma, scales, clean):
    """Tuned cutoff error over fixed-seed draws of comparator and op-amp offset.

    The draws run at every OFFSET_STRIDE-th point of the grid in R and in C. Each error is
    returned with its shift from the same point's error without offsets.
    """
    generator = np.random.default_rng(SEED + mode)
    errors, shifts = [], []
    for i in range(0, POINTS, OFFSET_STRIDE):
        for j in range(0, POINTS, OFFSET_STRIDE):
            scaled = parameters.scaled(scales[i], scales[j])
            cutoffs = {}
            for _ in range(DRAWS):
                cmp_offsets = tuple(generator.normal(0, cmp_sigma, 3))
                opamp_offset = generator.normal(0, opamp_sigma)
                code = model.search(model.Replica(scaled, mode, cmp_offsets, opamp_offset)).code
                if code not in cutoffs:
                    cutoffs[code] = error_pct(model.cutoff(scaled, mode, code), mode)
                errors.append(cutoffs[code])
                shifts.append(cutoffs[code] - clean[i, j])
        print(f"sweep: mode {mode}, offset draws at R {100 * (scales[i] - 1):+.1f}% done", flush=True)
    return np.array(errors), np.array(shifts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", required=True, type=pathlib.Path, help="parameters.json of a model run")
    parser.add_argument("--offsets", required=True, type=pathlib.Path, help="values.csv of an offset run with samples")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--source", default="unknown", help="the commit that the runs came from")
    arguments = parser.parse_args()

    parameters = model.Parameters.from_json(arguments.parameters.read_text())
    cmp_sigma, opamp_sigma = offset_sigmas(arguments.offsets)
    print(f"sweep: offset sigma {1e3 * cmp_sigma:.3f} mV comparator, {1e3 * opamp_sigma:.3f} mV op-amp", flush=True)

    record = {"source": arguments.source, "parameters": parameters.source, "points": POINTS, "spread": SPREAD,
              "draws": DRAWS, "seed": SEED, "cmp_sigma_v": cmp_sigma, "opamp_sigma_v": opamp_sigma, "modes": {}}
    for mode in model.MODES:
        scales, codes, errors, cycles = grid(parameters, mode)
        offset_errors, offset_shifts = draws(parameters, mode, cmp_sigma, opamp_sigma, scales, errors)
        entry = {
            "scales": scales.tolist(), "codes": codes.tolist(), "errors_pct": errors.tolist(),
            "grid": summary(errors.ravel()), "most_cycles": cycles,
            "offsets": summary(offset_errors),
        }
        entry["offsets"]["three_sigma_shift_pct"] = 3 * float(np.std(offset_shifts, ddof=1))
        entry["offsets"]["points"] = len(range(0, POINTS, OFFSET_STRIDE)) ** 2
        record["modes"][model.MODE_NAMES[mode]] = entry

        # Report each mode as it finishes
        name = model.MODE_NAMES[mode]
        grid_figures, offset_figures = entry["grid"], entry["offsets"]
        print(f"sweep {name}: grid worst {grid_figures['worst_pct']:+.2f}%, "
              f"{100 * grid_figures['within_5_pct']:.1f}% within 5%, {100 * grid_figures['within_3_pct']:.1f}% within 3%, "
              f"at most {cycles} cycles to LOCK")
        print(f"sweep {name}: {DRAWS} offset draws at each of {offset_figures['points']} points: "
              f"3 sigma of the shift {offset_figures['three_sigma_shift_pct']:.2f}%, worst {offset_figures['worst_pct']:+.2f}%, "
              f"{100 * offset_figures['within_5_pct']:.3f}% within 5%, {100 * offset_figures['within_3_pct']:.3f}% "
              f"within 3%", flush=True)

    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "sweep.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"sweep: wrote {arguments.out / 'sweep.json'}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, OSError, ValueError, KeyError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
