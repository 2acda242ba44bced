"""Magnitude response plot"""

from matplotlib.lines import Line2D
from matplotlib.patches import Patch
from matplotlib.ticker import FixedLocator, FuncFormatter, NullFormatter

import common
from common import measure, rawfile

# Mode, the bench that tunes it, its rows, its line style and its name
MODES = ((0, "tune", "fc_2m1", "atten_2m1", "-", "2.1 MHz mode"), (1, "tune", "fc_760k", "atten_760k", "--", "760 kHz mode"),
         (2, "tune_low", "fc_100k", "atten_100k", "-.", "100 kHz mode"),
         (3, "tune_low", "fc_13k", "atten_13k", ":", "13 kHz mode"))
# Rows of the project's own configuration, beside the specification's
PROJECT_ROWS = ("fc_100k", "fc_13k", "atten_100k", "atten_13k")
EDGE_TICKS = (0.3, 0.5, 0.7, 1.0, 1.5)
# The span of each bench's .ac run
SPANS = {"tune": (1e3, 1e8), "tune_low": (100.0, None)}


def row(name):
    """A limit row, from the locked limits or from the project's own configuration."""
    return common.project_row(name) if name in PROJECT_ROWS else common.limit_row(name)


def response(run, corner, mode, bench, nominal):
    plot = common.read(run, corner, f"ac_{mode}.raw", bench=bench)
    frequency = rawfile.vector(plot, "frequency").real
    gain = measure.gain_db(rawfile.vector(plot, "v(outp)") - rawfile.vector(plot, "v(outn)"))
    low, high = SPANS[bench]
    high = high or 100 * nominal
    if frequency[0] > 1.001 * low or frequency[-1] < 0.999 * high:
        raise common.PlotError(f"ac_{mode}.raw at {corner} spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                               f"not {low:g} to {high:g} Hz")
    return frequency, gain


def draw(args):
    nominal = common.tune_bench().NOMINAL_CUTOFF
    fig = common.figure()
    overview, edge = fig.subplots(1, 2, gridspec_kw={"width_ratios": [3, 2]})

    # Cutoff limits, and on the band-edge axes against each mode's nominal cutoff
    for mode, bench, cutoff_row, attenuation_row, style, label in MODES:
        limits = row(cutoff_row)
        overview.axvspan(limits["min"], limits["max"], color="0.85", zorder=0)
    edge.axvspan(0.95, 1.05, color="0.85", zorder=0)

    # Responses and tuned cutoffs
    corner_handles = []
    passband = {}
    for corner in common.CORNERS:
        colour = common.CORNER_COLOURS[corner]
        errors = []
        for mode, bench, cutoff_row, attenuation_row, style, label in MODES:
            frequency, gain = response(args.run, corner, mode, bench, nominal[mode])
            reference = common.tune_bench().band(mode)[0]
            cutoff = measure.cutoff_hz(frequency, gain, reference_hz=reference)
            errors.append(100 * (cutoff / nominal[mode] - 1))
            passband[corner, mode] = measure.gain_at(frequency, gain, reference)
            overview.semilogx(frequency, gain, style, color=colour, linewidth=1.1)
            edge.semilogx(frequency / nominal[mode], gain, style, color=colour, linewidth=1.1)
        text = ", ".join(f"{error:+.1f}%" for error in errors)
        print(f"{corner}: tuned cutoffs against nominal {text}", flush=True)
        corner_handles.append(Line2D([], [], color=colour, label=f"{corner}: {text}"))

    # Attenuation limits at three times the nominal cutoff, below the passband gain at tt
    for mode, bench, cutoff_row, attenuation_row, style, label in MODES:
        level = passband["tt", mode] - row(attenuation_row)["min"]
        overview.plot([3 * nominal[mode]], [level], "v", color="black", markersize=6)

    # Axes
    overview.set_xlim(1e2, 1e8)
    overview.set_ylim(-180, 10)
    overview.set_yticks(range(-180, 1, 20))
    overview.set_title("Tuned response, every mode", fontsize=10)
    edge.set_xlim(EDGE_TICKS[0], EDGE_TICKS[-1])
    edge.set_ylim(-5, 1)
    edge.xaxis.set_major_locator(FixedLocator(EDGE_TICKS))
    edge.xaxis.set_major_formatter(FuncFormatter(lambda value, position=None: f"{value:g}"))
    edge.xaxis.set_minor_formatter(NullFormatter())
    edge.axhline(-3, color="0.4", linewidth=0.8, linestyle=":")
    edge.text(0.32, -2.95, "-3 dB", fontsize=8, color="0.3", va="bottom")
    edge.set_title("Band edges", fontsize=10)
    overview.set_xlabel("Frequency (Hz)")
    edge.set_xlabel("Frequency over the mode's nominal cutoff")
    for axes in (overview, edge):
        axes.grid(True, which="major", linewidth=0.5, color="0.8")
        axes.grid(True, which="minor", linewidth=0.3, color="0.92")
    overview.set_ylabel("Differential gain (dB)")

    # Legend with the line styles and the limits
    handles = corner_handles + [Line2D([], [], linestyle=style, color="0.2", label=label)
                                for mode, bench, cutoff_row, attenuation_row, style, label in MODES]
    handles += [Patch(color="0.85", label="cutoff limits"),
                Line2D([], [], linestyle="none", marker="v", color="black", label="attenuation limit at 3 fc")]
    overview.legend(handles=handles, fontsize=7, loc="lower left", title="corner: tuned cutoffs against nominal",
                    title_fontsize=7)

    fig.tight_layout(rect=(0, 0.03, 1, 1))
    common.run_footer(fig, __file__, args.run)
    common.save(fig, __file__, args.output)


if __name__ == "__main__":
    common.main(draw, "response plot")
