import csv
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import noise  # noqa: E402

MACRO = "inoise_total.m.xfix.xdut.xcore.x89.msky130_fd_pr__nfet_01v8"
RC = "inoise_total_r.xfix.xdut.xcore.x495.x0.rbody"
SINK = "inoise_total.m.xsink7.xout.msky130_fd_pr__nfet_01v8"


def write(path, columns):
    names = list(columns)
    length = max(np.size(value) for value in columns.values())
    data = np.column_stack([np.broadcast_to(np.asarray(columns[n], dtype=float), (length,)) for n in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def noise_point(folder, mode, level, density=5e-12, pole=5e4, bench=0.25, rc=0.01, winner=7, extra=""):
    """A point with a one-pole transimpedance and a white input density, shared out as given."""
    case = f"{mode}_{level}ua"
    state = {"vdd": 1.8, **{name: 0.0 for name in measure.WINNER_COLUMNS}}
    state[measure.WINNER_COLUMNS[winner]] = 1.8
    write(os.path.join(folder, f"state_{case}.txt"), state)

    frequency = np.logspace(2, 8, 121)
    write(os.path.join(folder, f"ac_{case}.txt"),
          {"frequency": frequency, "transimpedance": 2e6 / np.sqrt(1 + (frequency / pole) ** 2)})

    frequency = 1e3 * 10 ** (np.arange(0, 20 * math.log10(1.2 * pole / 1e3)) / 20)
    write(os.path.join(folder, f"noise_{case}.txt"),
          {"frequency": frequency, "inoise_spectrum": density, "onoise_spectrum": density * 2e6})

    total = density * math.sqrt(frequency[-1] - frequency[0])
    lines = [f"inoise_total = {total:.10e}"]
    for name, share, parts in ((MACRO, 1 - bench - rc, (".id", ".1overf")), (RC, rc, ("_thermal", "_1overf")),
                               (SINK, bench, (".id", ".1overf"))):
        lines.append(f"{name} = {total * math.sqrt(share):.10e}")
        lines.append(f"{name}{parts[0]} = {total * math.sqrt(share):.10e}")
        lines.append(f"{name}{parts[1]} = 0.0000000000e+00")
    lines.append("onoise_total = 1.0e-03")
    with open(os.path.join(folder, f"devices_{case}.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n" + extra)


def every_point(folder, **settings):
    os.makedirs(folder, exist_ok=True)
    for mode, level in measure.NOISE_CASES:
        noise_point(folder, mode, level, **settings)


# INTEGRATION

def test_flicker_band_is_exact():
    frequency = np.logspace(2, 7, 101)
    density = np.sqrt(4e-20 / frequency)
    rms = measure.band_rms(frequency, density, 1.3e3, 6.7e4)
    assert rms == pytest.approx(math.sqrt(4e-20 * math.log(6.7e4 / 1.3e3)), rel=1e-9)


def test_white_band():
    frequency = np.logspace(2, 7, 101)
    rms = measure.band_rms(frequency, np.full_like(frequency, 3e-12), 1e3, 6.5e4)
    assert rms == pytest.approx(3e-12 * math.sqrt(6.4e4), rel=2e-3)


def test_band_outside_the_sweep_fails():
    frequency = np.logspace(3, 5, 41)
    with pytest.raises(measure.MeasureError):
        measure.band_rms(frequency, np.full_like(frequency, 1e-12), 1e3, 2e5)


def test_one_pole_edge():
    frequency = np.logspace(2, 8, 121)
    magnitude = 1e6 / np.sqrt(1 + (frequency / 3e4) ** 2)
    assert measure.band_edge(frequency, magnitude, 1e3) == pytest.approx(3e4, rel=5e-3)


# POINTS

def test_point_leaves_the_bench_out(tmp_path):
    noise_point(str(tmp_path), "wta", 10)
    figures, shares = measure.noise_case(str(tmp_path), "wta", 10)
    band = 5e-12 * math.sqrt(figures["band_high_hz"] - 1e3)
    assert figures["band_high_hz"] == pytest.approx(5e4, rel=5e-3)
    assert figures["rms_na"] == pytest.approx(band * math.sqrt(0.75) * 1e9, rel=3e-3)
    assert figures["bench_na"] == pytest.approx(band * math.sqrt(0.25) * 1e9, rel=3e-3)
    assert figures["lead_1pct_na"] == 100
    assert figures["ratio"] == pytest.approx(figures["rms_na"] / 100)
    assert figures["rc_pct"] == pytest.approx(100 * 0.01 / 0.75)
    assert shares["m.xsink7.xout.msky130_fd_pr__nfet_01v8"] == pytest.approx(25)


def test_wrong_winner_fails(tmp_path):
    noise_point(str(tmp_path), "lta", 2, winner=6)
    with pytest.raises(measure.MeasureError, match="cell 7"):
        measure.noise_case(str(tmp_path), "lta", 2)


@pytest.mark.parametrize("name", ["state", "ac", "noise", "devices"])
def test_missing_file_fails(tmp_path, name):
    noise_point(str(tmp_path), "wta", 20)
    os.remove(tmp_path / f"{name}_wta_20ua.txt")
    with pytest.raises(measure.MeasureError):
        measure.noise_case(str(tmp_path), "wta", 20)


@pytest.mark.parametrize("extra", [
    "inoise_total.m.xfix.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8 = fast\n",
    "inoise_total.m.xfix.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8 = nan\n",
    "inoise_total.m.xfix.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8 = -1e-12\n",
    "Error: no such vector inoise_total\n",
])
def test_garbled_listing_fails(tmp_path, extra):
    noise_point(str(tmp_path), "wta", 10, extra=extra)
    with pytest.raises(measure.MeasureError):
        measure.noise_case(str(tmp_path), "wta", 10)


def test_listing_that_does_not_add_up_fails(tmp_path):
    extra = ("inoise_total.m.xfix.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8 = 1e-6\n"
             "inoise_total.m.xfix.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8.id = 1e-6\n")
    noise_point(str(tmp_path), "wta", 10, extra=extra)
    with pytest.raises(measure.MeasureError, match="add up"):
        measure.noise_case(str(tmp_path), "wta", 10)


# TABLE

def test_table_has_every_point(tmp_path):
    for corner in ("tt", "ss_cold"):
        every_point(str(tmp_path / "runs" / corner))
    assert noise.main(["noise.py", str(tmp_path / "runs"), str(tmp_path / "out"), "tt", "ss_cold"]) == 0
    with open(tmp_path / "out" / "noise.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0]) == noise.COLUMNS
    assert len(rows) == 12
    assert {row["lead_1pct_na"] for row in rows} == {"20", "100", "200"}


def test_table_fails_on_a_missing_corner(tmp_path):
    every_point(str(tmp_path / "runs" / "tt"))
    assert noise.main(["noise.py", str(tmp_path / "runs"), str(tmp_path / "out"), "tt", "ss_cold"]) == 1
    assert not os.path.exists(tmp_path / "out" / "noise.csv")
