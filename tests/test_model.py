import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = model.ROOT
PARAMS = os.path.join(ROOT, "model", "params_tt.txt")


def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# CROSSINGS

def test_crossing_picks_the_direction_and_start():
    x = np.arange(6.0)
    y = np.array([0, 2, 0, 2, 0, 2.0])
    assert model.crossing(x, y, 1, True) == pytest.approx(0.5)
    assert model.crossing(x, y, 1, False) == pytest.approx(1.5)
    assert model.crossing(x, y, 1, True, start=2.5) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        model.crossing(x, np.zeros(6), 1, True)


# FITS

def test_m1_square_law():
    vt, beta = 0.52, 2.3e-4
    currents = [2.02e-6, 10.1e-6, 20.2e-6]
    levels = {level: {"y": vt + math.sqrt(2 * current / beta)}
              for level, current in zip(model.LEVELS, currents)}
    fit = model.fit_m1(levels, currents)
    assert fit["vt_m1"] == pytest.approx(vt, abs=1e-9)
    assert fit["beta_m1"] == pytest.approx(beta, rel=1e-9)
    backwards = {level: {"y": 1.5 - point["y"]} for level, point in levels.items()}
    with pytest.raises(MeasureError):
        model.fit_m1(backwards, currents)


def test_r_z_power_law():
    levels = {}
    for level in model.LEVELS:
        resistance = 2.5e6 * (float(level) / 10e-6) ** -0.75
        levels[level] = {"z7": 1.0, "z0": 1.0 - resistance * 0.01 * float(level)}
    fit = model.fit_r_z(levels)
    assert fit["r_z"] == pytest.approx(2.5e6, rel=1e-6)
    assert fit["r_z_exponent"] == pytest.approx(0.75, rel=1e-6)
    levels["10e-6"]["z0"] = 1.1
    with pytest.raises(MeasureError):
        model.fit_r_z(levels)


def sweep_of_x(x_rep=0.28, ibcg=70e-9, slope=0.036, boost=3e-6, at=0.1, width=0.006):
    source = np.arange(x_rep - 0.2, x_rep + 0.3, 0.002)
    offset = source - x_rep
    into_y = 9 * ibcg * (1 - np.exp(-offset / slope)) + boost / (1 + np.exp(-(offset - at) / width))
    into_x = 18.5e-6 - 1.8e-6 * np.exp(-offset / slope)
    return source, into_y, into_x


def test_common_gate_boost_and_tails():
    source, into_y, into_x = sweep_of_x()
    common = model.fit_common_gate(source, into_y)
    assert common["x_rep"] == pytest.approx(0.28, abs=1e-3)
    assert common["ibcg"] == pytest.approx(70e-9, rel=0.03)
    assert common["s_cg"] == pytest.approx(0.036, rel=0.03)
    boost = model.fit_boost(source, into_y, common)
    assert boost["i_boost"] == pytest.approx(3e-6, rel=0.02)
    assert boost["x_boost"] == pytest.approx(0.1, abs=2e-3)
    assert boost["s_boost"] == pytest.approx(0.006, rel=0.1)
    tails = model.fit_tails(source, into_x, common)
    assert tails["i_follower"] == pytest.approx(16.7e-6, rel=0.01)
    assert tails["i_cg"] == pytest.approx(1.8e-6, rel=0.02)


def test_boost_that_never_settles_fails():
    source, into_y, _ = sweep_of_x(at=0.29)
    common = model.fit_common_gate(source, into_y)
    with pytest.raises(MeasureError):
        model.fit_boost(source, into_y, common)


def test_common_gate_without_a_crossing_fails():
    source, into_y, _ = sweep_of_x()
    with pytest.raises(MeasureError):
        model.fit_common_gate(source, np.abs(into_y) + 1e-9)


def admittances(c_z, c_c, r_c, c_y, frequencies=(1e4, 1e6, 1e4)):
    tables = []
    for frequency in frequencies[:2]:
        omega = 2 * math.pi * frequency
        branch = 1j * omega * c_c / (1 + 1j * omega * r_c * c_c)
        y_zz = 1j * omega * c_z + branch
        tables.append({"frequency": np.array([frequency]), "real(y_zz)": np.array([y_zz.real]),
                       "imag(y_zz)": np.array([y_zz.imag]), "real(y_yz)": np.array([-branch.real]),
                       "imag(y_yz)": np.array([-branch.imag])})
    omega = 2 * math.pi * frequencies[2]
    y_yy = 1j * omega * (c_y + 9 * c_c)
    tables.append({"frequency": np.array([frequencies[2]]), "real(y_yy)": np.array([0.0]),
                   "imag(y_yy)": np.array([y_yy.imag])})
    return tables


def test_capacitances_and_rc():
    fit = model.fit_capacitances(*admittances(0.8e-12, 1.0e-12, 250e3, 3.3e-12))
    assert fit["c_c"] == pytest.approx(1.0e-12, rel=0.01)
    assert fit["c_z"] == pytest.approx(0.8e-12, rel=0.02)
    assert fit["c_y"] == pytest.approx(3.3e-12, rel=0.01)
    assert fit["r_c"] == pytest.approx(250e3, rel=1e-6)


def test_capacitances_fail_on_wrong_frequency_or_sign():
    with pytest.raises(MeasureError):
        model.fit_capacitances(*admittances(0.8e-12, 1.0e-12, 250e3, 3.3e-12, (1e4, 1e5, 1e4)))
    with pytest.raises(MeasureError):
        model.fit_capacitances(*admittances(0.8e-12, 1.0e-12, 250e3, -9.5e-12))


def test_delays_of_an_integrating_comparator():
    slopes = [2e4, 1e5, 1e6, 2e6]
    delays = [40e-9 + math.sqrt(2 * 2e-10 / slope) for slope in slopes]
    fixed, charge = model.fit_delays(slopes, delays)
    assert fixed == pytest.approx(40e-9, rel=1e-6)
    assert charge == pytest.approx(2e-10, rel=1e-6)
    with pytest.raises(MeasureError):
        model.fit_delays(slopes, [-delay for delay in delays])


# STIMULUS

def test_spice_numbers():
    assert model.spice_number("10u") == pytest.approx(10e-6)
    assert model.spice_number("2.005u") == pytest.approx(2.005e-6)
    assert model.spice_number("5Meg") == pytest.approx(5e6)
    assert model.spice_number("2m") == pytest.approx(2e-3)
    with pytest.raises(MeasureError):
        model.spice_number("ten")


def test_decision_stimulus_follows_the_deck():
    sources, midpoint, stop = model.decision_stimulus(os.path.join(ROOT, "benches", "decision.sp"))
    assert midpoint == pytest.approx(2.005e-6)
    assert stop == pytest.approx(22e-6)
    rows = model.stimulus_rows(sources)
    assert rows[0][1:] == pytest.approx([10e-6] * 7 + [9e-6])
    assert rows[-1][0] == pytest.approx(2.01e-6)
    assert rows[-1][1:] == pytest.approx([10e-6] * 7 + [11e-6])


def test_garbled_decision_deck_fails(tmp_path):
    deck = tmp_path / "decision.sp"
    deck.write_text("* title\ni0 iin0 0 10u\ni7 iin7 0 pwl(0 9u 2u)\ntran 2n 22u\nlet t_mid = time * 0 + 2u\n")
    with pytest.raises(MeasureError):
        model.decision_stimulus(str(deck))


@pytest.mark.parametrize("deck", ["decision.sp", "decision_lta.sp"])
def test_transistor_deck_takes_the_signoff_netlist(deck):
    text = model.transistor_decision_deck("/run/header.spice", "/run/cells.spice", deck)
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "wta_core.spice" not in text and "$ROOT" not in text


def test_both_decision_stimuli_are_read():
    winning, midpoint, stop = model.decision_stimulus(os.path.join(model.BENCHES, "decision.sp"))
    losing, midpoint_lta, stop_lta = model.decision_stimulus(os.path.join(model.BENCHES, "decision_lta.sp"))
    assert winning[7][1][0] == pytest.approx(9e-6) and winning[7][1][-1] == pytest.approx(11e-6)
    assert losing[7][1][0] == pytest.approx(11e-6) and losing[7][1][-1] == pytest.approx(9e-6)
    assert losing[0][1] == [pytest.approx(10e-6)]
    assert midpoint == midpoint_lta and stop == stop_lta


# MODEL RECORDS

def record_file(path, events, header=None):
    with open(path, "w") as handle:
        handle.write((header or "time_ns " + " ".join(model.measure.WINNER_COLUMNS)) + "\n")
        for time, word in events:
            handle.write(f"{time} " + " ".join(str(bit) for bit in word) + "\n")


OLD = [1, 1, 1, 1, 1, 1, 1, 0, 0]
BOTH = [1, 1, 1, 1, 1, 1, 1, 1, 0]
NEW = [0, 0, 0, 0, 0, 0, 0, 1, 0]
LEADERS_GONE = [0, 0, 0, 0, 0, 0, 0, 0, 0]


def test_model_decision_takes_the_last_change_in_either_order(tmp_path):
    path = str(tmp_path / "record")
    record_file(path, [(0, OLD), (3000, BOTH), (3125, NEW)])
    assert model.model_decision_time(model.read_record(path, 22000), 2005, 7) == pytest.approx(1.12e-6)
    record_file(path, [(0, OLD), (2900, LEADERS_GONE), (3300, NEW)])
    assert model.model_decision_time(model.read_record(path, 22000), 2005, 7) == pytest.approx(1.295e-6)


def test_model_decision_fails_on_a_wrong_word_or_a_short_record(tmp_path):
    path = str(tmp_path / "record")
    record_file(path, [(0, OLD), (3000, BOTH)])
    with pytest.raises(MeasureError):
        model.model_decision_time(model.read_record(path, 22000), 2005, 7)
    record_file(path, [(0, OLD), (3125, NEW)])
    with pytest.raises(MeasureError):
        model.model_decision_time(model.read_record(path, 12000), 2005, 7)
    record_file(path, [(0, NEW)])
    with pytest.raises(MeasureError):
        model.model_decision_time(model.read_record(path, 22000), 2005, 7)


def test_garbled_or_missing_record_fails(tmp_path):
    path = str(tmp_path / "record")
    with pytest.raises(MeasureError):
        model.read_record(path, 1000)
    record_file(path, [(0, OLD)], header="time win")
    with pytest.raises(MeasureError):
        model.read_record(path, 1000)
    record_file(path, [(0, OLD), (10, [1, 2, 0, 0, 0, 0, 0, 0, 0])])
    with pytest.raises(MeasureError):
        model.read_record(path, 1000)
    record_file(path, [(5, OLD)])
    with pytest.raises(MeasureError):
        model.read_record(path, 1000)
    record_file(path, [(0, OLD), (2000, NEW)])
    with pytest.raises(MeasureError):
        model.read_record(path, 1000)


def test_error_is_a_magnitude():
    assert model.error_pct(1.2e-6, 1.0e-6) == pytest.approx(20)
    assert model.error_pct(0.8e-6, 1.0e-6) == pytest.approx(20)
    with pytest.raises(MeasureError):
        model.error_pct(1e-6, 0.0)


# VECTORS

def test_committed_vectors_cover_the_range():
    vectors = model.read_vectors(model.VECTORS["wta"])
    winners = [int(np.argmax(currents)) for currents in vectors]
    assert all(winners.count(cell) >= 2 for cell in range(8))
    for currents in vectors:
        ordered = sorted(currents, reverse=True)
        assert 0.99 <= (ordered[0] / ordered[1] - 1) * 100 <= 25.01
        assert 2e-6 <= min(currents) and max(currents) <= 20.0001e-6


def test_committed_lta_vectors_cover_the_range():
    vectors = model.read_vectors(model.VECTORS["lta"])
    winners = [int(np.argmin(currents)) for currents in vectors]
    assert all(winners.count(cell) >= 2 for cell in range(8))
    assert sum(1 for currents in vectors if min(currents) <= 3.0001e-6) >= 5
    for currents in vectors:
        ordered = sorted(currents)
        assert 0.99 <= (ordered[1] / ordered[0] - 1) * 100 <= 25.01
        assert 2e-6 <= min(currents) and max(currents) <= 20.0001e-6


def test_garbled_vectors_fail(tmp_path):
    path = tmp_path / "vectors.txt"
    path.write_text("10 10 10\n" * 20)
    with pytest.raises(MeasureError):
        model.read_vectors(str(path))
    path.write_text("10 10 10 10 10 10 10 ten\n" * 20)
    with pytest.raises(MeasureError):
        model.read_vectors(str(path))
    path.write_text("10 10 10 10 10 10 10 11\n" * 19)
    with pytest.raises(MeasureError):
        model.read_vectors(str(path))


def settled(levels, supply=1.8):
    table = {"vdd": np.array([supply])}
    for name, level in zip(model.measure.WINNER_COLUMNS, levels):
        table[name] = np.array([level * supply])
    return table


def test_words_and_mismatches():
    word = model.transistor_word(settled([0, 0, 1, 0, 0, 0, 0, 0, 0]))
    assert word == tuple(bit == 2 for bit in range(9))
    assert model.transistor_word(settled([0, 0, 1, 0.5, 0, 0, 0, 0, 0])) is None
    other = tuple(bit == 3 for bit in range(9))
    assert model.count_mismatches([word, word, None], [word, other, word]) == 2
    assert model.count_mismatches([word, other], [other, word]) == 2
    with pytest.raises(MeasureError):
        model.count_mismatches([word], [word, word])


# MODEL IN ICARUS

def icarus(tmp_path, params, stimulus_rows, stop_ns=50):
    stimulus = tmp_path / "stimulus"
    stimulus.write_text("".join(" ".join(f"{value:g}" for value in row) + "\n" for row in stimulus_rows))
    binary = tmp_path / "tb.vvp"
    environment = dict(os.environ, TMPDIR=str(tmp_path), TMP=str(tmp_path), TEMP=str(tmp_path))
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *model.MODEL_SOURCES], check=True,
                   env=environment, timeout=120)
    return subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+stimulus={stimulus}",
                           f"+record={tmp_path / 'record'}", f"+stop_ns={stop_ns}"],
                          capture_output=True, text=True, env=environment, timeout=120)


def test_model_picks_the_largest_input_from_power_up(tmp_path):
    result = icarus(tmp_path, PARAMS, [[0] + [10e-6] * 4 + [11e-6] + [10e-6] * 3])
    assert result.returncode == 0, result.stdout + result.stderr
    events, _ = model.read_record(str(tmp_path / "record"), 50)
    assert events == [(0, tuple(bit == 4 for bit in range(9)))]


def test_model_floor_wins_without_inputs(tmp_path):
    result = icarus(tmp_path, PARAMS, [[0] + [0.0] * 8])
    assert result.returncode == 0, result.stdout + result.stderr
    events, _ = model.read_record(str(tmp_path / "record"), 50)
    assert events == [(0, tuple(bit == 8 for bit in range(9)))]


def test_model_stops_on_a_missing_parameter_file(tmp_path):
    result = icarus(tmp_path, tmp_path / "none.txt", [[0] + [10e-6] * 8])
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
    assert "cannot open parameter file" in result.stdout + result.stderr


def test_model_stops_on_a_missing_parameter(tmp_path):
    with open(PARAMS) as handle:
        lines = [line for line in handle if not line.startswith("r_c ")]
    short = tmp_path / "short.txt"
    short.write_text("".join(lines))
    result = icarus(tmp_path, short, [[0] + [10e-6] * 8])
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
    assert "parameter r_c missing" in result.stdout + result.stderr


# LOSER-TAKE-ALL FITS

def test_m1p_fit_recovers_its_law():
    truth = {"i_spec_p": 2e-5, "vt_p": 0.8, "s_p": 0.07}
    gates = [0.75, 0.85, 0.95]
    currents = [model.m1p_current(truth, gate) for gate in gates]
    fitted = model.fit_m1p(gates, currents)
    for gate in (0.7, 0.8, 0.9, 1.0):
        assert model.m1p_current(fitted, gate) == pytest.approx(model.m1p_current(truth, gate), rel=0.05)


def test_m1p_fit_fails_on_a_falling_current():
    with pytest.raises(MeasureError):
        model.fit_m1p([0.75, 0.85, 0.95], [20e-6, 10e-6, 2e-6])


def test_clear_fit_recovers_switch():
    gate = np.linspace(0.8, 1.8, 101)
    across = 1.8 - gate
    on = np.where(across < 0.6, 1 - (1 - across / 0.6) ** 2, 1.0) * 150e-6
    fitted = model.fit_clear(gate, np.zeros_like(gate), on)
    assert fitted["i_clear"] == pytest.approx(150e-6, rel=0.01)
    assert fitted["v_clear"] == pytest.approx(0.6, abs=0.01)
    with pytest.raises(MeasureError):
        model.fit_clear(gate, on, np.zeros_like(gate))


def test_tails_give_the_common_gate_slope_in_x():
    source = np.linspace(0.0, 0.5, 501)
    common = 1e-6 * np.exp(-(source - 0.2) / 0.05)
    into_x = 18e-6 - common
    fitted = model.fit_tails(source, into_x, {"x_rep": 0.2, "s_cg": 0.035})
    assert fitted["i_follower"] == pytest.approx(17e-6, rel=1e-3)
    assert fitted["s_x"] == pytest.approx(0.05, rel=0.01)


def test_compliance_from_a_strong_loser():
    params = {"vdd": 1.8, "i_spec_p": 2e-5, "vt_p": 0.8, "s_p": 0.07, "r_p": 8e6, "r_p_exponent": 0.0,
              "lta_z_win": 0.93, "i_sink": 1.5e-6}
    tie = {"y": 0.86, "z7": 0.1}
    saturated = model.m1p_current(params, 1.8 - 0.86)
    channel = saturated - model.m1p_current(params, 0.1 - 0.86)
    source = channel - channel / saturated * (0.1 - 0.93) / 8e6
    level = source / math.tanh(0.1 / 0.06) - 1.5e-6
    fitted = model.fit_compliance(params, tie, level)
    assert fitted["v_sat"] == pytest.approx(0.06, rel=0.02)
    with pytest.raises(MeasureError):
        model.fit_compliance(params, tie, source / 2)


# AGAINST THE TRANSISTOR POINTS

def test_lta_steps_cell_7_down():
    rows = model.step_rows(10e-6, 0.1, "lta")
    assert rows[0][1:] == pytest.approx([10e-6] * 7 + [11e-6])
    assert rows[-1][1:] == pytest.approx([10e-6] * 7 + [9e-6])
    assert model.step_rows(10e-6, 0.1)[-1][8] == pytest.approx(11e-6)


def curve_files(folder, prefix=""):
    for table, points in model.CURVES.items():
        lines = [model.CURVE_HEADER] + [f"{corner},{level:g},{lead:g},{level / lead:.4f}"
                                        for corner in ("tt", "ss_cold") for level, lead in points]
        (folder / (prefix + table)).write_text("\n".join(lines) + "\n")


def points_file(path, rows):
    path.write_text(model.POINTS_HEADER + "\n" + "".join(row + "\n" for row in rows))


def test_comparison_joins_the_points_with_the_curves(tmp_path):
    curve_files(tmp_path)
    points = tmp_path / "points.csv"
    points_file(points, ["wta,tt,10,0.5,16", "wta,ss_cold,2,1,2.1", "wta,tt,4,10,0.4",
                         "wta,ss_cold,10,25,unsettled", "lta,tt,10,1,9.0"])
    rows = model.compare(str(points), str(tmp_path), ["wta"])
    assert [row[:4] for row in rows] == [("wta", "tt", 10, 0.5), ("wta", "ss_cold", 2, 1),
                                         ("wta", "tt", 4, 10), ("wta", "ss_cold", 10, 25)]
    assert rows[0][4:] == pytest.approx((16, 20, 25))
    assert rows[1][4:] == pytest.approx((2.1, 2, -100 / 21))
    assert rows[2][4:] == pytest.approx((0.4, 0.4, 0))
    assert rows[3][4:] == (None, pytest.approx(0.4), None)
    out = tmp_path / "error.csv"
    assert model.main(["model.py", "compare", "--points", str(points), "--model", str(tmp_path),
                       "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[1] == "wta,tt,10 uA 0.5%,16.0000,20.0000,+25.0,outside"
    assert lines[2].endswith(",-4.8,")
    assert lines[4] == "wta,ss_cold,10 uA 25%,,0.4000,,unsettled"


def test_comparison_fails_on_a_missing_or_garbled_file(tmp_path):
    points = tmp_path / "points.csv"
    points_file(points, ["wta,tt,10,0.5,16"])
    with pytest.raises(MeasureError):
        model.compare(str(points), str(tmp_path), ["wta"])
    curve_files(tmp_path)
    with pytest.raises(MeasureError):
        model.compare(str(points), str(tmp_path), ["lta"])
    with pytest.raises(MeasureError):
        model.compare(str(points), str(tmp_path), ["wta", "lta"])
    for rows in (["wta,tt,10,0.5"], ["wta,tt,10,0.5,fast"], ["wta,tt,10,0.5,nan"], ["wta,tt,3,0.5,1.0"],
                 ["wta,ff_hot,10,0.5,16"], ["mta,tt,10,0.5,16"], []):
        points_file(points, rows)
        with pytest.raises(MeasureError):
            model.compare(str(points), str(tmp_path), ["wta"])
    points.write_text("mode,corner,level,lead,time\nwta,tt,10,0.5,16\n")
    with pytest.raises(MeasureError):
        model.compare(str(points), str(tmp_path), ["wta"])
    points_file(points, ["wta,tt,10,0.5,16"])
    (tmp_path / "decision_low_level.csv").write_text(model.CURVE_HEADER + "\ntt,2,1\n")
    with pytest.raises(MeasureError):
        model.compare(str(points), str(tmp_path), ["wta"])
    (tmp_path / "decision_low_level.csv").unlink()
    with pytest.raises(MeasureError):
        model.compare(str(points), str(tmp_path), ["wta"])


def test_boost_lag_from_its_step():
    time = np.arange(0, 3e-6, 2e-9)
    rise = np.where(time > 1.05e-6, 1 - np.exp(-(time - 1.05e-6) / 150e-9), 0.0)
    table = {"time": time, "into_y": 0.5e-6 * (time > 1e-6) + 3.5e-6 * rise}
    assert model.fit_boost_lag(table, 3.9e-6)["tau_boost"] == pytest.approx(200e-9, rel=0.02)
    with pytest.raises(MeasureError):
        model.fit_boost_lag({"time": time, "into_y": 0.5e-6 * (time > 1e-6)}, 3.9e-6)
