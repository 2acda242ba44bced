"""Tuned error over the R and C grid"""

import json

import numpy as np

import common

MODES = (("2m1", "2.1 MHz mode"), ("760k", "760 kHz mode"))


def draw(args):
    path = args.run / "sweep.json"
    print(f"reading {path}", flush=True)
    try:
        record = json.loads(path.read_text())
        modes = [record["modes"][name] for name, _ in MODES]
    except (OSError, ValueError, KeyError) as error:
        raise common.PlotError(f"{path} cannot be read, run make sweep: {error}") from None

    fig = common.figure()
    fig.set_size_inches(common.WIDTH_INCHES, 4.0)
    fig.subplots_adjust(left=0.08, right=0.86, bottom=0.16, top=0.92, wspace=0.08)
    panels = fig.subplots(1, 2, sharey=True)
    limit = 5.0

    # Error of the tuned cutoff at each grid point
    for axes, (name, title), mode in zip(panels, MODES, modes):
        percent = 100 * (np.array(mode["scales"]) - 1)
        errors = np.array(mode["errors_pct"])
        image = axes.pcolormesh(percent, percent, errors.T, cmap="RdBu_r", vmin=-limit, vmax=limit, shading="nearest")
        worst = mode["grid"]["worst_pct"]
        axes.set_title(f"{title}: worst {worst:+.2f}%", fontsize=10)
        axes.set_xlabel("R against typical (%)")
        axes.set_aspect("equal")
        print(f"{name}: worst {worst:+.2f}%, codes {np.min(mode['codes'])} to {np.max(mode['codes'])}", flush=True)
    panels[0].set_ylabel("C against typical (%)")
    bar = fig.colorbar(image, ax=panels, shrink=0.75, pad=0.03)
    bar.set_label("Tuned cutoff against nominal (%)")

    common.footer(fig, __file__, f"{args.run.relative_to(common.ROOT) if args.run.is_relative_to(common.ROOT) else args.run}"
                  f" at commit {common.run_source(args.run)}, model with the block figures of benches/model.py at tt")
    common.save(fig, __file__, args.output)


if __name__ == "__main__":
    common.main(draw, "model error plot")
