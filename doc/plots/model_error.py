"""Tuned error over the R and C grid"""

import json

import numpy as np

import common

MODES = (("2m1", "2.1 MHz"), ("760k", "760 kHz"), ("100k", "100 kHz"), ("13k", "13 kHz"))


def draw(args):
    path = args.run / "sweep.json"
    print(f"reading {path}", flush=True)
    try:
        record = json.loads(path.read_text())
        modes = [record["modes"][name] for name, _ in MODES]
    except (OSError, ValueError, KeyError) as error:
        raise common.PlotError(f"{path} cannot be read, run make sweep: {error}") from None

    fig = common.figure()
    fig.subplots_adjust(left=0.08, right=0.84, bottom=0.11, top=0.94, wspace=0.05, hspace=0.3)
    grid = fig.subplots(2, 2, sharex=True, sharey=True)
    panels = grid.ravel()
    limit = 5.0

    # Error of the tuned cutoff at each grid point
    for axes, (name, title), mode in zip(panels, MODES, modes):
        percent = 100 * (np.array(mode["scales"]) - 1)
        errors = np.array(mode["errors_pct"])
        image = axes.pcolormesh(percent, percent, errors.T, cmap="RdBu_r", vmin=-limit, vmax=limit, shading="nearest")
        worst = mode["grid"]["worst_pct"]
        axes.set_title(f"{title} mode: worst {worst:+.2f}%", fontsize=9)
        axes.set_aspect("equal")
        print(f"{name}: worst {worst:+.2f}%, codes {np.min(mode['codes'])} to {np.max(mode['codes'])}", flush=True)
    for axes in grid[:, 0]:
        axes.set_ylabel("C against typical (%)")
    for axes in grid[1]:
        axes.set_xlabel("R against typical (%)")
    bar = fig.colorbar(image, ax=list(panels), shrink=0.8, pad=0.03)
    bar.set_label("Tuned cutoff against nominal (%)")

    common.footer(fig, __file__, f"{args.run.relative_to(common.ROOT) if args.run.is_relative_to(common.ROOT) else args.run}"
                  f" at commit {common.run_source(args.run)}, model with the block figures of benches/model.py at tt")
    common.save(fig, __file__, args.output)


if __name__ == "__main__":
    common.main(draw, "model error plot")
