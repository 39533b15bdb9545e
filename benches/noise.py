#!/usr/bin/env python3

import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

COLUMNS = ["mode", "corner", "level_ua", "band_low_hz", "band_high_hz", "rms_na", "lead_1pct_na", "ratio"]
CONTRIBUTORS = 8  # largest devices listed at each point


def write_tables(runs, corners, out):
    rows, contributors = [], []
    for corner in corners:
        for mode, level in measure.NOISE_CASES:
            figures, shares = measure.noise_case(os.path.join(runs, corner), mode, level)
            rows.append({"mode": mode, "corner": corner, "level_ua": level,
                         **{name: f"{figures[name]:.4g}" for name in COLUMNS[3:]},
                         "bench_na": f"{figures['bench_na']:.3g}", "rc_pct": f"{figures['rc_pct']:.2g}"})
            for name, share in sorted(shares.items(), key=lambda item: -item[1])[:CONTRIBUTORS]:
                contributors.append([mode, corner, level, name, f"{share:.3g}"])

    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "noise.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    with open(os.path.join(out, "contributors.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["mode", "corner", "level_ua", "device", "share_pct"])
        writer.writerows(contributors)
    return rows


def main(argv):
    if len(argv) < 4:
        print("usage: noise.py RUNS OUT CORNER...", file=sys.stderr)
        return 2
    try:
        rows = write_tables(argv[1], argv[3:], argv[2])
    except MeasureError as error:
        print(f"noise: measure failed: {error}", file=sys.stderr)
        return 1
    names = COLUMNS + ["bench_na", "rc_pct"]
    print(" ".join(f"{name:>13}" for name in names))
    for row in rows:
        print(" ".join(f"{row[name]!s:>13}" for name in names))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
