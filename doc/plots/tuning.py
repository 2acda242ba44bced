"""Tuning transient plot"""

import numpy as np

import common
from common import measure, rawfile

CORNER = "tt"
MODE = 0
LEVELS = (("REFL", "decl", "tab:blue"), ("REFM", "decm", "tab:green"), ("REFH", "dech", "tab:red"))


def rising_edges(time, signal, threshold):
    above = signal > threshold
    indices = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - signal[indices]) / (signal[indices + 1] - signal[indices])
    return time[indices] + share * (time[indices + 1] - time[indices])


def draw(args):
    tune = common.tune_bench()
    vdd = common.corner_vdd(CORNER)
    threshold = vdd / 2
    plot = common.read(args.run, CORNER, f"tune_{MODE}.raw")
    time = rawfile.vector(plot, "time")
    clock = rawfile.vector(plot, "v(clk)")
    reset = rawfile.vector(plot, "v(rst_n)")
    lock = rawfile.vector(plot, "v(lock)")
    vcomp = rawfile.vector(plot, "v(xcore.voutp)") - rawfile.vector(plot, "v(xcore.voutn)")

    # Count in clock edges after the release of reset, so edge N sits at N
    cycles_to_lock = measure.lock_cycles(time, clock, reset, lock, threshold)
    released = rising_edges(time, reset, threshold)
    if released.size == 0:
        raise common.PlotError("reset is never released")
    edges = rising_edges(time, clock, threshold)
    edges = edges[edges > released[0]]
    if edges.size == 0:
        raise common.PlotError("no clock edge after the release of reset")
    cycles = 1 + (time - edges[0]) / tune.CLOCK_PERIOD
    locked_at = 1 + (rising_edges(time, lock, threshold)[0] - edges[0]) / tune.CLOCK_PERIOD
    code = sum((rawfile.vector(plot, f"v(code{bit})") > threshold).astype(int) << bit for bit in range(5))
    print(f"{CORNER}: LOCK after {cycles_to_lock} cycles, code {code[-1]}", flush=True)

    fig = common.figure()
    replica, zoom, decisions, codes = fig.subplots(4, 1, sharex=True,
                                                   gridspec_kw={"height_ratios": [3, 3, 2, 2]})

    # Replica output, with the integration windows shaded
    integrating = rawfile.vector(plot, "v(phi)") > threshold
    for axes in (replica, zoom):
        axes.fill_between(cycles, 0, 1, where=integrating, transform=axes.get_xaxis_transform(),
                          color="0.9", linewidth=0)
        axes.plot(cycles, 1e3 * vcomp, color="black", linewidth=1.0)
    replica.set_ylabel("VCOMP\n(mV)")
    replica.set_ylim(-40, 300)
    replica.text(16.7, 150, "PHI high", fontsize=7, color="0.4", ha="right", va="center")
    replica.text(8.5, 20, "settling, 16 cycles", fontsize=8, ha="center", va="bottom", color="0.3")

    # Comparator levels, with the held output magnified
    for name, decision, colour in LEVELS:
        level = 2e3 * tune.REFERENCES[name]
        for axes in (replica, zoom):
            axes.axhline(level, color=colour, linestyle="--", linewidth=0.9)
        zoom.text(1.5, level + 0.7, f"{name}, {level:.1f} mV", fontsize=7, color=colour, va="bottom")
    zoom.set_ylim(228, 272)
    zoom.set_ylabel("VCOMP\n(mV)")

    # Latched decisions, stacked
    for index, (name, decision, colour) in enumerate(LEVELS):
        trace = rawfile.vector(plot, f"v({decision})") / vdd
        decisions.plot(cycles, 1.5 * index + trace, color=colour, linewidth=1.0)
    decisions.set_yticks([1.5 * index + 0.5 for index in range(len(LEVELS))],
                         [decision.upper() for name, decision, colour in LEVELS], fontsize=8)
    decisions.set_ylim(-0.3, 1.5 * len(LEVELS) - 0.2)
    decisions.set_ylabel("Decisions")

    # Capacitor code, each value named once
    codes.step(cycles, code, where="post", color="tab:brown", linewidth=1.2)
    changes = np.concatenate(([0], np.nonzero(np.diff(code))[0] + 1))
    for start, stop in zip(changes, np.append(changes[1:], code.size - 1)):
        if cycles[stop] - cycles[start] > 1:
            codes.text(0.5 * (cycles[start] + cycles[stop]), code[start] + 2, str(code[start]), fontsize=8,
                       ha="center", va="bottom")
    codes.set_ylim(-2, 33)
    codes.set_yticks([0, 16, 31])
    codes.set_ylabel("CODE")
    codes.set_xlabel("Reference clock cycles after the release of RST_N")

    # LOCK
    for axes in (replica, zoom, decisions, codes):
        axes.axvline(locked_at, color="0.3", linestyle=":", linewidth=1.0)
        axes.grid(True, linewidth=0.4, color="0.88")
    codes.text(locked_at + 0.3, 24, f"LOCK after {cycles_to_lock} cycles", fontsize=8, va="center")
    codes.set_xlim(cycles[0], cycles[-1])
    replica.set_title(f"Tuning at {CORNER}, 2.1 MHz mode", fontsize=10)

    fig.tight_layout(rect=(0, 0.03, 1, 1))
    common.run_footer(fig, __file__, args.run)
    common.save(fig, __file__, args.output)


if __name__ == "__main__":
    common.main(draw, "tuning plot")
