import glob
import os
import sys

import matplotlib
import matplotlib.ticker
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff")
CORNERS = ("tt", "ss_cold", "ff_hot")


def figure(height=2.6):
    return plt.subplots(figsize=(5.0, height), dpi=110)


def save(fig, name, source):
    fig.text(0.01, 0.01, source, fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(os.path.join(ROOT, "doc", name))
    plt.close(fig)


def offset():
    samples = sorted(glob.glob(os.path.join(RUNS, "wta.sim.offset", "spec", "offset", "tt_sample_*")))
    if len(samples) != 40:
        raise SystemExit(f"offset: expected 40 sample folders, found {len(samples)}")
    figures = [measure.offset(folder) for folder in samples]
    wta = [entry["pair_pct"] for entry in figures]
    lta = [entry["lta_pair_pct"] for entry in figures]
    fig, axes = figure()
    bins = np.arange(-4, 4.01, 0.5)
    axes.hist([wta, lta], bins=bins, color=["0.5", "0.85"], edgecolor="black",
              label=[f"WTA, sigma {np.std(wta, ddof=1):.2f} %", f"LTA, sigma {np.std(lta, ddof=1):.2f} %"])
    axes.set_xlabel("cell 3 to cell 4 offset at 10 uA (%)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7)
    axes.set_title("40 samples at tt, both modes on each draw", fontsize=9)
    save(fig, "offset_histogram.png", "signoff sim signoff/wta.toml offset --corner tt, extracted core")


def loop():
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(5.0, 4.0), dpi=110, sharex=True)
    cases = (("main", "-", "WTA, others at 9 uA"), ("far_losers", ":", "WTA, others at 2 uA"), ("lta_main", "--", "LTA"))
    for case, style, name in cases:
        for color, corner in zip(("C0", "C1", "C2"), CORNERS):
            table = measure.read_table(os.path.join(RUNS, "wta.sim.loop", "spec", "loop", corner, f"loop_{case}.txt"))
            frequency = measure.column(table, "frequency")
            label = f"{corner}, {name}"
            gain.semilogx(frequency, 20 * np.log10(measure.column(table, "loop_mag")), style, color=color, label=label)
            phase.semilogx(frequency, measure.column(table, "loop_phase"), style, color=color, label=label)
    gain.axhline(0, color="0.6", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=5, ncol=3, loc="lower left")
    gain.set_title("winner loop at 10 uA, broken at M2 of cell 0, both modes", fontsize=9)
    save(fig, "loop_gain.png", "signoff sim signoff/wta.toml loop --corner C, schematic")


def read_rows(path):
    rows = np.genfromtxt(path, delimiter=",", names=True, dtype=None, encoding="utf-8")
    if rows.size == 0:
        raise SystemExit(f"decision: {path} holds no rows")
    return np.atleast_1d(rows)


def decision():
    points = read_rows(os.path.join(ROOT, "build", "points", "points.csv"))
    fig, (by_lead, by_level) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=110, sharey=True)
    for axes, name, key, fixed, label, ticks in (
            (by_lead, "decision_vs_lead.csv", "lead_pct", ("level_ua", 10), "lead at 10 uA (%)",
             [0.5, 1, 2, 5, 10, 25]),
            (by_level, "decision_vs_level.csv", "level_ua", ("lead_pct", 10), "common level at a 10% lead (uA)",
             [2, 5, 10, 20])):
        for mode, prefix, style, marker in (("wta", "", "-", "o"), ("lta", "lta_", "--", "x")):
            rows = read_rows(os.path.join(ROOT, "build", "model", prefix + name))
            for color, corner in zip(("C0", "C1", "C2"), CORNERS):
                picked = rows[rows["corner"] == corner]
                if picked.size == 0:
                    raise SystemExit(f"decision: {prefix + name} has no {corner} rows")
                picked = np.sort(picked, order=key)
                axes.loglog(picked[key], picked["decision_time_us"], style, color=color, linewidth=1,
                            label=f"{corner}, {mode.upper()}")
                measured = points[(points["mode"] == mode) & (points["corner"] == corner)
                                  & (points[fixed[0]] == fixed[1])]
                if measured.size == 0:
                    raise SystemExit(f"decision: no transistor points in {mode} at {corner}")
                axes.loglog(measured[key], measured["transistor_us"].astype(float), marker, color=color,
                            markersize=4, linestyle="none")
        axes.axhline(5, color="0.6", linewidth=0.8)
        axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
        axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axes.set_xlabel(label)
    by_lead.set_yticks([0.2, 0.5, 1, 2, 5, 10], ["0.2", "0.5", "1", "2", "5", "10"])
    by_lead.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    by_lead.set_ylabel("decision time (us)")
    by_lead.legend(fontsize=6, ncol=2)
    save(fig, "decision_time.png", "lines: make model-curves, model; marks: make points, extracted core; "
         "o WTA, x LTA")


def main():
    offset()
    loop()
    decision()


if __name__ == "__main__":
    main()
