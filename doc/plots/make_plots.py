import glob
import os
import sys

import matplotlib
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
    values = [measure.offset(folder)["pair_pct"] for folder in samples]
    fig, axes = figure()
    axes.hist(values, bins=np.arange(-4, 4.01, 0.5), color="0.5", edgecolor="black")
    axes.set_xlabel("cell 3 to cell 4 offset at 10 uA (%)")
    axes.set_ylabel("samples")
    axes.set_title(f"sigma {np.std(values, ddof=1):.2f} %, 40 samples, tt", fontsize=9)
    save(fig, "offset_histogram.png", "signoff sim signoff/wta.toml offset --corner tt, extracted core")


def loop():
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(5.0, 4.0), dpi=110, sharex=True)
    for corner in CORNERS:
        table = measure.read_table(os.path.join(RUNS, "wta.sim.loop", "spec", "loop", corner, "loop_main.txt"))
        frequency = measure.column(table, "frequency")
        gain.semilogx(frequency, 20 * np.log10(measure.column(table, "loop_mag")), label=corner)
        phase.semilogx(frequency, measure.column(table, "loop_phase"), label=corner)
    gain.axhline(0, color="0.6", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7)
    gain.set_title("winner loop at 10 uA, broken at M2 of cell 0", fontsize=9)
    save(fig, "loop_gain.png", "signoff sim signoff/wta.toml loop --corner C, schematic")


def main():
    offset()
    loop()


if __name__ == "__main__":
    main()
