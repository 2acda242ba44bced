"""Input noise plot"""

import numpy as np

import common
from common import measure, rawfile

MODE = 0


def draw(args):
    limit = common.limit_row("noise_2m1")["max"]
    cutoff = common.tune_bench().NOMINAL_CUTOFF[MODE]
    fig = common.figure()
    axes = fig.subplots()

    # Density at each corner, with its passband average
    peaks = [limit]
    for corner in common.CORNERS:
        plot = common.read(args.run, corner, f"noise_{MODE}.raw")
        frequency = rawfile.vector(plot, "frequency").real
        density = rawfile.vector(plot, "inoise_spectrum").real * 1e9
        average = measure.noise_average(frequency, density, measure.REFERENCE_HZ, cutoff)
        peaks.append(density.max())
        print(f"{corner}: {average:.1f} nV/rtHz from 10 kHz to 2.1 MHz", flush=True)
        axes.semilogx(frequency, density, color=common.CORNER_COLOURS[corner], linewidth=1.2,
                      label=f"{corner}: {average:.1f} nV/\u221aHz average")

    # Limit and averaging band
    axes.axhline(limit, color="black", linestyle="--", linewidth=1.0,
                 label=f"limit on the average, {limit:g} nV/\u221aHz")
    for edge in (measure.REFERENCE_HZ, cutoff):
        axes.axvline(edge, color="0.5", linestyle=":", linewidth=0.9)
    axes.text(cutoff * 0.95, 3, "band averaged:\n10 kHz to 2.1 MHz", fontsize=8, color="0.35", ha="right")

    # Axes
    axes.set_xlim(0.8 * measure.REFERENCE_HZ, 1.25 * cutoff)
    axes.set_ylim(0, 10 * np.ceil(1.1 * max(peaks) / 10))
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/\u221aHz)")
    axes.set_title("Differential input noise density, 2.1 MHz mode, locked code", fontsize=10)
    axes.grid(True, which="major", linewidth=0.5, color="0.8")
    axes.grid(True, which="minor", linewidth=0.3, color="0.92")
    axes.legend(fontsize=8, loc="upper center")

    fig.tight_layout(rect=(0, 0.03, 1, 1))
    common.run_footer(fig, __file__, args.run)
    common.save(fig, __file__, args.output)


if __name__ == "__main__":
    common.main(draw, "noise plot")
