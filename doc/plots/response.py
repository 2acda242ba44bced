"""Magnitude response plot"""

from matplotlib.lines import Line2D
from matplotlib.patches import Patch
from matplotlib.ticker import FixedLocator, FuncFormatter, NullFormatter

import common
from common import measure, rawfile

# Mode, its rows and its line style
MODES = ((0, "fc_2m1", "atten_2m1", "-", "2.1 MHz mode"), (1, "fc_760k", "atten_760k", "--", "760 kHz mode"))
EDGE_TICKS = (3e5, 5e5, 1e6, 2e6, 3e6)


def hertz(value, position=None):
    """Tick label in Hz, kHz or MHz."""
    for scale, unit in ((1e6, "M"), (1e3, "k")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g}"


def response(run, corner, mode):
    plot = common.read(run, corner, f"ac_{mode}.raw")
    frequency = rawfile.vector(plot, "frequency").real
    gain = measure.gain_db(rawfile.vector(plot, "v(outp)") - rawfile.vector(plot, "v(outn)"))
    if frequency[0] > 1.001e3 or frequency[-1] < 0.999e8:
        raise common.PlotError(f"ac_{mode}.raw at {corner} spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                               "not 1 kHz to 100 MHz")
    return frequency, gain


def draw(args):
    nominal = common.tune_bench().NOMINAL_CUTOFF
    fig = common.figure()
    overview, edge = fig.subplots(1, 2, gridspec_kw={"width_ratios": [3, 2]})

    # Cutoff limits
    for mode, cutoff_row, attenuation_row, style, label in MODES:
        row = common.limit_row(cutoff_row)
        for axes in (overview, edge):
            axes.axvspan(row["min"], row["max"], color="0.85", zorder=0)

    # Responses and tuned cutoffs
    corner_handles = []
    passband = {}
    for corner in common.CORNERS:
        colour = common.CORNER_COLOURS[corner]
        cutoffs = []
        for mode, cutoff_row, attenuation_row, style, label in MODES:
            frequency, gain = response(args.run, corner, mode)
            cutoffs.append(measure.cutoff_hz(frequency, gain))
            passband[corner, mode] = measure.gain_at(frequency, gain, measure.REFERENCE_HZ)
            for axes in (overview, edge):
                axes.semilogx(frequency, gain, style, color=colour, linewidth=1.1)
        print(f"{corner}: fc {cutoffs[0] / 1e6:.3f} MHz and {cutoffs[1] / 1e3:.1f} kHz", flush=True)
        corner_handles.append(Line2D([], [], color=colour,
                                     label=f"{corner}: {cutoffs[0] / 1e6:.3f} MHz, {cutoffs[1] / 1e3:.1f} kHz"))

    # Attenuation limits at three times the nominal cutoff, below the passband gain at tt
    for mode, cutoff_row, attenuation_row, style, label in MODES:
        level = passband["tt", mode] - common.limit_row(attenuation_row)["min"]
        overview.plot([3 * nominal[mode]], [level], "v", color="black", markersize=6)

    # Axes
    overview.set_xlim(1e3, 1e8)
    overview.set_ylim(-180, 10)
    overview.set_yticks(range(-180, 1, 20))
    overview.set_title("Tuned response, both modes", fontsize=10)
    edge.set_xlim(EDGE_TICKS[0], EDGE_TICKS[-1])
    edge.set_ylim(-5, 1)
    edge.xaxis.set_major_locator(FixedLocator(EDGE_TICKS))
    edge.xaxis.set_major_formatter(FuncFormatter(hertz))
    edge.xaxis.set_minor_formatter(NullFormatter())
    edge.axhline(-3, color="0.4", linewidth=0.8, linestyle=":")
    edge.text(3.2e5, -2.95, "-3 dB", fontsize=8, color="0.3", va="bottom")
    edge.set_title("Band edges", fontsize=10)
    for axes in (overview, edge):
        axes.set_xlabel("Frequency (Hz)")
        axes.grid(True, which="major", linewidth=0.5, color="0.8")
        axes.grid(True, which="minor", linewidth=0.3, color="0.92")
    overview.set_ylabel("Differential gain (dB)")

    # Legend with the line styles and the limits
    handles = corner_handles + [Line2D([], [], linestyle=style, color="0.2", label=label)
                                for mode, cutoff_row, attenuation_row, style, label in MODES]
    handles += [Patch(color="0.85", label="cutoff limits"),
                Line2D([], [], linestyle="none", marker="v", color="black", label="attenuation limit at 3 fc")]
    overview.legend(handles=handles, fontsize=7, loc="lower left", title="corner: tuned cutoffs", title_fontsize=7)

    fig.tight_layout(rect=(0, 0.03, 1, 1))
    common.run_footer(fig, __file__, args.run)
    common.save(fig, __file__, args.output)


if __name__ == "__main__":
    common.main(draw, "response plot")
