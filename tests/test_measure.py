import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import make_start  # noqa: E402
import measure  # noqa: E402

WINNERS = measure.WINNER_COLUMNS


def write(folder, name, columns):
    names = list(columns)
    length = max(np.size(value) for value in columns.values())
    data = np.column_stack([np.broadcast_to(np.asarray(columns[n], dtype=float), (length,)) for n in names])
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


# TABLES

def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.decision(str(tmp_path))


def test_garbled_table_fails(tmp_path):
    (tmp_path / "offset.txt").write_text("lead_pct z3 z4\n0 1 2\n1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.offset(str(tmp_path))
    (tmp_path / "offset.txt").write_text("lead_pct z3 z4\n0 1 x\n")
    with pytest.raises(measure.MeasureError):
        measure.offset(str(tmp_path))


def test_nan_fails(tmp_path):
    (tmp_path / "offset.txt").write_text("lead_pct z3 z4\n0 1 nan\n1 2 1\n")
    with pytest.raises(measure.MeasureError):
        measure.offset(str(tmp_path))


def test_cli_fails_on_missing_data(tmp_path):
    assert measure.main(["measure.py", "psr", str(tmp_path)]) == 1
    assert measure.main(["measure.py", "nobench", str(tmp_path)]) == 2


# DECISION

def decision_case(tmp_path, fall_at, rise_at, stop=22e-6):
    time = np.linspace(0, stop, 22001)
    columns = {"time": time, "vdd": 1.8, "t_mid": 2e-6}
    for cell in range(7):
        columns[f"win{cell}"] = ramp(time, fall_at[cell], fall_at[cell] + 10e-9, 1.8, 0.0)
    columns["win7"] = ramp(time, rise_at, rise_at + 10e-9, 0.0, 1.8)
    columns["win_floor"] = np.zeros_like(time)
    write(str(tmp_path), "decision.txt", columns)


def test_decision_takes_the_last_output(tmp_path):
    decision_case(tmp_path, [3e-6, 4.5e-6, 3e-6, 3e-6, 3e-6, 3e-6, 3e-6], 2.5e-6)
    figure = measure.decision(str(tmp_path))["time_us"]
    assert figure == pytest.approx(2.505, abs=0.01)


def test_decision_last_output_in_either_order(tmp_path):
    decision_case(tmp_path, [3e-6] * 7, 6e-6)
    assert measure.decision(str(tmp_path))["time_us"] == pytest.approx(4.005, abs=0.01)


def test_decision_fails_when_an_old_leader_stays_high(tmp_path):
    decision_case(tmp_path, [3e-6, 3e-6, 30e-6, 3e-6, 3e-6, 3e-6, 3e-6], 2.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.decision(str(tmp_path))


def test_decision_fails_on_a_short_record(tmp_path):
    decision_case(tmp_path, [3e-6] * 7, 2.5e-6, stop=10e-6)
    with pytest.raises(measure.MeasureError):
        measure.decision(str(tmp_path))


# PSR

def psr_case(tmp_path, glitch_cell=None, wrong_start=False):
    time = np.linspace(0, 8e-6, 8001)
    columns = {"time": time, "vdd": 1.8, "t_square": 2e-6}
    for name in WINNERS:
        columns[name] = np.zeros_like(time)
    columns["win7"] = np.full_like(time, 1.8)
    if wrong_start:
        columns["win3"] = np.where(time < 2.5e-6, 1.8, 0.0)
    if glitch_cell is not None:
        columns[glitch_cell] = np.where((time > 4e-6) & (time < 4.01e-6), 1.8 - columns[glitch_cell], columns[glitch_cell])
    write(str(tmp_path), "psr.txt", columns)


def test_psr_clean(tmp_path):
    psr_case(tmp_path)
    assert measure.psr(str(tmp_path))["false_transitions"] == 0


def test_psr_counts_a_glitch_as_two(tmp_path):
    psr_case(tmp_path, glitch_cell="win7")
    assert measure.psr(str(tmp_path))["false_transitions"] == 2
    psr_case(tmp_path, glitch_cell="win2")
    assert measure.psr(str(tmp_path))["false_transitions"] == 2


def test_psr_counts_a_wrong_start(tmp_path):
    psr_case(tmp_path, wrong_start=True)
    assert measure.psr(str(tmp_path))["false_transitions"] == 2


# FUNCTION

def function_case(tmp_path, flip=None, open_word=False):
    # the first check is a winner-take-all word, the second a loser-take-all one (MODE high)
    time = np.linspace(0, 4e-6, 4001)
    second = 0x1000 | (measure.ONE_HOT_OPEN if open_word else 0) | 1 << measure.MODE_SHIFT
    expected = np.where(time < 2e-6, 0x800 | 0x100 * 3 | 0x08, second)
    columns = {"time": time, "vccd": 1.8, "checks": 2, "expected": expected}
    columns["check"] = np.where(((time > 1.5e-6) & (time < 1.6e-6)) | ((time > 3.5e-6) & (time < 3.6e-6)), 1.0, 0.0)
    for bit in range(8):
        columns[f"one_hot{bit}"] = np.where((time < 2e-6) & (bit == 3), 1.8, 0.0)
    for bit in range(3):
        columns[f"index{bit}"] = np.where((time < 2e-6) & (bit in (0, 1)), 1.8, 0.0)
    columns["valid"] = np.where(time < 2e-6, 1.8, 0.0)
    columns["none"] = np.where(time < 2e-6, 0.0, 1.8)
    columns["multi"] = np.zeros_like(time)
    columns["mode"] = np.where(time < 2e-6, 0.0, 1.8)
    if flip:
        columns[flip] = np.where(time > 3e-6, 1.8 - columns[flip], columns[flip])
    write(str(tmp_path), "function.txt", columns)


def test_function_clean(tmp_path):
    function_case(tmp_path)
    assert measure.function(str(tmp_path))["errors"] == 0


@pytest.mark.parametrize("flip", ["one_hot5", "index2", "multi", "none", "mode"])
def test_function_counts_each_wrong_field(tmp_path, flip):
    function_case(tmp_path, flip)
    assert measure.function(str(tmp_path))["errors"] == 1


# RESOLVE

def resolve_case(tmp_path, wrong=(), low_margin=None):
    for lead in ("1pct", "0p5pct", "lta_1pct"):
        for cell in range(8):
            columns = {"vdd": [1.8], "vth": [0.80], "x": [0.2], "y": [0.7], "vmcg": [0.7],
                       "vcasn": [0.9], "pin7": [0.25]}
            for index in range(9):
                columns[f"z{index}"] = [0.90 if index == cell else 0.60]
                columns[WINNERS[index]] = [1.8 if index == cell else 0.0]
            if (lead, cell) in wrong:
                columns[WINNERS[(cell + 1) % 8]] = [1.8]
            if low_margin == (lead, cell):
                columns[f"z{(cell + 2) % 9}"] = [0.78]
            write(str(tmp_path), f"resolve_{lead}_{cell}.txt", columns)


def test_resolve_counts_wrong_words(tmp_path):
    resolve_case(tmp_path, wrong=[("1pct", 2), ("0p5pct", 5), ("0p5pct", 6), ("lta_1pct", 0)])
    figures = measure.resolve(str(tmp_path))
    assert figures["wrong_1pct"] == 1
    assert figures["wrong_0p5pct"] == 2
    assert figures["wrong_lta_1pct"] == 1
    assert figures["margin_mv"] == pytest.approx(100)
    assert figures["mp2_vsd_v"] == pytest.approx(0.9)


def test_resolve_margin_takes_the_worst_in_either_order(tmp_path):
    resolve_case(tmp_path, low_margin=("1pct", 0))
    assert measure.resolve(str(tmp_path))["margin_mv"] == pytest.approx(20)
    resolve_case(tmp_path, low_margin=("1pct", 7))
    assert measure.resolve(str(tmp_path))["margin_mv"] == pytest.approx(20)
    resolve_case(tmp_path, low_margin=("lta_1pct", 3))
    figures = measure.resolve(str(tmp_path))
    assert figures["lta_margin_mv"] == pytest.approx(20)
    assert figures["margin_mv"] == pytest.approx(100)


def test_resolve_fails_on_a_missing_case(tmp_path):
    resolve_case(tmp_path)
    os.remove(tmp_path / "resolve_1pct_4.txt")
    with pytest.raises(measure.MeasureError):
        measure.resolve(str(tmp_path))


# MACRO

def macro_case(tmp_path, low=None, wrong=None):
    for lta in (0, 1):
        for cell in range(8):
            columns = {"vdd": [1.8], "vth": [0.80]}
            for index in range(9):
                columns[f"z{index}"] = [0.90 if index == cell else 0.60]
                columns[WINNERS[index]] = [1.8 if index == cell else 0.0]
            if low == (lta, cell):
                columns["vth"] = [0.86]
            if wrong == (lta, cell):
                columns[WINNERS[8]] = [1.8]
            write(str(tmp_path), f"macro_{lta}_{cell}.txt", columns)


def test_macro_takes_the_worst_margin_of_both_modes(tmp_path):
    macro_case(tmp_path, low=(1, 5), wrong=(0, 2))
    figures = measure.macro(str(tmp_path))
    assert figures["wta_margin_mv"] == pytest.approx(100)
    assert figures["lta_margin_mv"] == pytest.approx(40)
    assert figures["margin_mv"] == pytest.approx(40)
    assert figures["wta_wrong"] == 1
    assert figures["lta_wrong"] == 0


def test_macro_fails_on_a_missing_case(tmp_path):
    macro_case(tmp_path)
    os.remove(tmp_path / "macro_1_6.txt")
    with pytest.raises(measure.MeasureError):
        measure.macro(str(tmp_path))


# CORE

def test_core_takes_the_worst_separation_and_the_pin_headroom(tmp_path):
    for cell in range(8):
        columns = {f"z{index}": [0.60] for index in range(9)}
        columns[f"z{cell}"] = [0.90 if cell != 3 else 0.75]
        write(str(tmp_path), f"core_{cell}.txt", columns)
    write(str(tmp_path), "core_pin_20ua.txt", {"pin7": [0.17], "mn0_drain7": [0.27]})
    figures = measure.core(str(tmp_path))
    assert figures["separation_mv"] == pytest.approx(150)
    assert figures["pin_20ua_v"] == pytest.approx(0.17)
    assert figures["mn0_vds_20ua_v"] == pytest.approx(0.10)


# BIAS TREE AND REPLICA STACK

def bias_tree_case(tmp_path, floor=1.05e-6, ceiling=24e-6, tail=2.02e-6):
    common = {"vdd": [1.8], "ibias": [5e-6], "tail": [tail], "tail_cmp": [2.03e-6], "sink": [1.4e-6],
              "pin": [0.25]}
    write(str(tmp_path), "bias_tree_0.txt", {**common, "ibcg": [62e-9], "floor": [floor]})
    write(str(tmp_path), "bias_tree_1.txt", {**common, "ibcg": [14e-9], "floor": [-ceiling]})


def test_bias_tree_takes_the_worst_ratio_and_the_ceiling(tmp_path):
    bias_tree_case(tmp_path, floor=0.9e-6)
    figures = measure.bias_tree(str(tmp_path))
    assert figures["ratio_error_pct"] == pytest.approx(10)
    assert figures["tail_error_pct"] == pytest.approx(1)
    assert figures["ceiling_ua"] == pytest.approx(24)
    assert figures["lta_ibcg_na"] == pytest.approx(14)


@pytest.mark.parametrize("case", [{"floor": -1e-6}, {"ceiling": -1e-6}, {"tail": 0.0}])
def test_bias_tree_fails_on_an_output_with_no_current(tmp_path, case):
    bias_tree_case(tmp_path, **case)
    with pytest.raises(measure.MeasureError):
        measure.bias_tree(str(tmp_path))


def replica_case(tmp_path, residual=1e-12, m2_current=4e-6):
    for mode in (0, 1):
        write(str(tmp_path), f"replica_stack_{mode}.txt",
              {"vdd": [1.8], "x_replica": [0.27], "vmcg_replica": [0.840], "vmcg_cell": [0.842 - 0.003 * mode],
               "mcg_residual": [residual], "vth_replica": [0.940], "vth_cell": [0.930], "m2_current": [m2_current]})


def test_replica_takes_the_worst_mode(tmp_path):
    replica_case(tmp_path)
    figures = measure.replica_stack(str(tmp_path))
    assert figures["vmcg_mv"] == pytest.approx(-2)
    assert figures["lta_vmcg_mv"] == pytest.approx(1)
    assert figures["vmcg_error_mv"] == pytest.approx(2)
    assert figures["vth_error_mv"] == pytest.approx(10)


@pytest.mark.parametrize("case", [{"residual": 5e-9}, {"m2_current": 3.9e-6}])
def test_replica_fails_when_a_servo_has_not_settled(tmp_path, case):
    replica_case(tmp_path, **case)
    with pytest.raises(measure.MeasureError):
        measure.replica_stack(str(tmp_path))


# HAND-OVER

HANDOVER_WINNERS = [0, 5, 8, 2, 6, 1, 8, 3, 4, 6, 7, 3, 6, 8, 5, 2, 1, 4, 0]
HANDOVER_STARTS = [4e-6, 10e-6, 16e-6, 22e-6, 28e-6, 34e-6, 40e-6, 64e-6, 78e-6, 86e-6,
                   100e-6, 106e-6, 112e-6, 118e-6, 142e-6, 156e-6, 164e-6, 188e-6]
# settling times of the eight cases from the change into loser-take-all on
LTA_SETTLE = [1.7, 1.2, 2.4, 6.4, 9.0, 2.2, 8.5, 1.3]


def handover_case(tmp_path, settle_us, stuck=None, stop=194e-6, starts=HANDOVER_STARTS):
    if len(settle_us) == 10:
        settle_us = list(settle_us) + LTA_SETTLE
    time = np.linspace(0, stop, 194001)
    sequence = np.zeros_like(time)
    expected = np.full_like(time, HANDOVER_WINNERS[0])
    for number, start in enumerate(starts, start=1):
        sequence = np.where(time >= start, number, sequence)
        expected = np.where(time >= start, HANDOVER_WINNERS[number], expected)
    columns = {"time": time, "vdd": 1.5, "sequence": sequence, "expected": expected}
    for bit, name in enumerate(WINNERS):
        high = np.full_like(time, HANDOVER_WINNERS[0] == bit, dtype=bool)
        for number, start in enumerate(starts, start=1):
            at = start + settle_us[number - 1] * 1e-6
            high = np.where(time >= at, HANDOVER_WINNERS[number] == bit, high)
            if stuck == (number, bit):
                high = np.where(time >= start, True, high)
        columns[name] = np.where(high, 1.5, 0.0)
    write(str(tmp_path), "handover.txt", columns)


@pytest.mark.parametrize("low", [(6.8, 2.1, 4.0), (2.1, 4.0, 6.8), (4.0, 6.8, 2.1)])
def test_handover_takes_the_worst_case_of_each_row(tmp_path, low):
    handover_case(tmp_path, [0.3, 2.5, 1.4, 0.5, 3.3, 1.7, low[0], low[1], 2.0, low[2]])
    figures = measure.handover(str(tmp_path))
    assert figures["time_us"] == pytest.approx(3.3, abs=0.01)
    assert figures["wta_time_us"] == pytest.approx(3.3, abs=0.01)
    assert figures["wta_low_level_us"] == pytest.approx(6.8, abs=0.01)
    # the LTA swap at 2 uA (9.0 us) is the worst low-level case of both modes
    assert figures["low_level_us"] == pytest.approx(9.0, abs=0.01)
    assert figures["inputs_removed_us"] == pytest.approx(2.5, abs=0.01)
    assert figures["lead_swap_us"] == pytest.approx(0.3, abs=0.01)
    assert figures["floor_to_1pct_us"] == pytest.approx(low[0], abs=0.01)
    assert figures["swap_1pct_us"] == pytest.approx(low[1], abs=0.01)
    assert figures["down_1pct_us"] == pytest.approx(low[2], abs=0.01)
    assert figures["lta_time_us"] == pytest.approx(2.4, abs=0.01)
    assert figures["lta_low_level_us"] == pytest.approx(9.0, abs=0.01)
    assert figures["mode_to_lta_us"] == pytest.approx(1.7, abs=0.01)
    assert figures["mode_to_wta_us"] == pytest.approx(1.3, abs=0.01)
    assert figures["lta_level_1pct_us"] == pytest.approx(2.2, abs=0.01)
    assert figures["lta_step_down_us"] == pytest.approx(8.5, abs=0.01)


def test_handover_keeps_the_lta_step_down_out_of_the_low_level_figure(tmp_path):
    handover_case(tmp_path, [0.3, 2.5, 1.4, 0.5, 1.2, 1.7, 2.0, 6.0, 1.9, 3.0]
                  + [1.7, 1.2, 2.4, 6.4, 7.0, 2.2, 11.5, 1.3])
    figures = measure.handover(str(tmp_path))
    assert figures["lta_step_down_us"] == pytest.approx(11.5, abs=0.01)
    assert figures["lta_down_1pct_us"] == pytest.approx(11.5, abs=0.01)
    assert figures["low_level_us"] == pytest.approx(7.0, abs=0.01)
    assert figures["time_us"] == pytest.approx(2.5, abs=0.01)


# Each row takes the worse of the two modes, and each mode keeps its own worst: settling times of the
# ten WTA and eight LTA cases, then the expected (WTA, LTA, row) figures of the 5 us and low-level groups.
@pytest.mark.parametrize("wta, lta, time, low_level", [
    # a slow mode change sets the row's figure and the LTA figure, not the WTA one
    ([0.3, 2.5, 1.4, 0.5, 1.2, 1.7, 2.0, 6.0, 1.9, 3.0], [4.6, 1.2, 2.4, 6.4, 5.0, 2.2, 8.5, 1.3], (2.5, 4.6, 4.6), (6.0, 6.4, 6.4)),
    # slow WTA cases set the rows over quicker LTA ones
    ([0.3, 4.2, 1.4, 0.5, 1.2, 1.7, 2.0, 9.6, 1.9, 3.0], [1.7, 1.2, 2.4, 6.4, 5.0, 2.2, 8.5, 1.3], (4.2, 2.4, 4.2), (9.6, 6.4, 9.6)),
])
def test_handover_rows_hold_both_modes(tmp_path, wta, lta, time, low_level):
    handover_case(tmp_path, wta + lta)
    figures = measure.handover(str(tmp_path))
    for group, expected in (("time_us", time), ("low_level_us", low_level)):
        found = (figures[f"wta_{group}"], figures[f"lta_{group}"], figures[group])
        assert found == pytest.approx(expected, abs=0.01)


def test_handover_keeps_a_slow_low_level_case_out_of_the_time_figure(tmp_path):
    handover_case(tmp_path, [0.3, 2.5, 1.4, 0.5, 1.2, 1.7, 2.0, 9.5, 1.9, 3.0])
    figures = measure.handover(str(tmp_path))
    assert figures["time_us"] == pytest.approx(2.5, abs=0.01)
    assert figures["low_level_us"] == pytest.approx(9.5, abs=0.01)


@pytest.mark.parametrize("stuck", [(2, 5), (8, 3), (10, 6), (11, 0), (13, 6), (16, 2), (17, 1)])
def test_handover_fails_when_an_old_winner_stays_high(tmp_path, stuck):
    handover_case(tmp_path, [0.3, 2.5, 1.4, 0.5, 3.3, 1.7, 2.0, 6.0, 2.0, 6.0], stuck=stuck)
    with pytest.raises(measure.MeasureError):
        measure.handover(str(tmp_path))


def test_handover_fails_on_a_short_record(tmp_path):
    handover_case(tmp_path, [0.3, 2.5, 1.4, 0.5, 1.0, 1.7, 2.0, 6.0, 2.0, 6.0], stop=190e-6)
    with pytest.raises(measure.MeasureError):
        measure.handover(str(tmp_path))


def test_handover_fails_when_a_low_level_case_is_held_too_short(tmp_path):
    starts = HANDOVER_STARTS[:7] + [50e-6] + HANDOVER_STARTS[8:]
    handover_case(tmp_path, [0.3, 2.5, 1.4, 0.5, 1.0, 1.7, 2.0, 6.0, 2.0, 6.0], starts=starts)
    with pytest.raises(measure.MeasureError):
        measure.handover(str(tmp_path))


# START

CASES = make_start.CASES
TARGETS = [number for number, case in enumerate(CASES) if case[4] == "target"]
LEADS = [number for number, case in enumerate(CASES) if case[4] == "lead"]
PREVIOUS = [number for number, case in enumerate(CASES) if case[4] is None]
EDGE = 0.2e-6  # every synthetic edge is this wide and centred on its time, so crossings interpolate exactly


def edges(time, first, changes):
    knots, levels, level = [time[0]], [first], first
    for at, new in sorted(changes):
        knots += [at - EDGE / 2, at + EDGE / 2]
        levels += [level, new]
        level = new
    return np.interp(time, knots + [time[-1]], levels + [level])


def clear_fall_us(number):
    return 0.5 + 0.05 * number


def start_case(tmp_path, settle=None, stuck=None, falls=None, count=len(CASES), drop=None):
    """Start record with one START per case at the generator's times.

    settle maps a case to (winner rises, old word falls) in us after START, with an optional
    (rise, fall) of a loser's glitch; stuck is (case, "low") for a winner that never rises or
    (case, "held") for an old winner that never falls.
    """
    settle, falls = settle or {}, falls or {}
    begins, stop = make_start.begins()
    starts = [(begin + make_start.START_DELAY_US) * 1e-6 for begin in begins[:count]]
    stop = (begins[count] if count < len(CASES) else stop) * 1e-6
    time = np.linspace(0, stop, int(round(stop * 20e6)) + 1)
    since = time - np.array(starts)[np.clip(np.searchsorted(starts, time, side="right") - 1, 0, None)]
    since = np.clip(since, 0, None) * 1e6

    # word, CLEAR and bias lines, case by case
    bits = {bit: [] for bit in range(9)}  # times at which each output toggles
    clear, vbn, dips = [], [], {"vbn": [], "vsnk": [], "vcasn": []}
    word = set()
    for number, begin in enumerate(starts):
        winner = CASES[number][3]
        rise, fall, *glitch = settle.get(number, (1.0, 0.6))
        following = {winner}
        for bit in word - {winner}:
            if stuck == (number, "held"):
                following.add(bit)
            else:
                bits[bit].append(begin + fall * 1e-6)
        if winner not in word:
            if stuck == (number, "low"):
                following.remove(winner)
            else:
                bits[winner].append(begin + rise * 1e-6)
        if glitch:
            loser = next(bit for bit in range(9) if bit not in word | {winner})
            bits[loser] += [begin + glitch[0] * 1e-6, begin + glitch[1] * 1e-6]
        word = following

        for at in falls.get(number, [clear_fall_us(number)]):
            clear += [(begin + (at - 0.3) * 1e-6, 1.8), (begin + at * 1e-6, 0.0)]
        if number:
            vbn.append((begin - 0.2e-6, 0.70 + 0.004 * number))
        name = CASES[number][0]
        if name == "lta_after_wta":
            dips["vbn"].append((begin + 0.4e-6, -0.037))
            # after CLEAR's fall plus 1 us, so outside the span that is judged
            dips["vsnk"].append((begin + (clear_fall_us(number) + 2.0) * 1e-6, -0.050))
        if name == "wta_after_lta":
            dips["vcasn"].append((begin + 0.4e-6, 0.012))
        if number == TARGETS[1]:
            dips["vsnk"].append((begin + 0.4e-6, -0.021))

    columns = {"time": time, "vdd": 1.8, "clear": edges(time, 0.0, clear)}
    columns["sequence"] = edges(time, -1.0, [(begin, number) for number, begin in enumerate(starts)])
    columns["expected"] = edges(time, -1.0, [(begin, CASES[number][3]) for number, begin in enumerate(starts)])
    for bit, name in enumerate(WINNERS):
        toggles = sorted(bits[bit])
        columns[name] = edges(time, 0.0, [(at, 1.8 * (1 - index % 2)) for index, at in enumerate(toggles)])
    columns["xfix.xdut.y"] = 0.40 + 0.10 * since
    columns["xfix.xdut.x"] = 0.2
    for cell in range(9):
        columns[f"xfix.xdut.z{cell}"] = 0.30 + 0.05 * cell - 0.02 * since
    bases = {"vbn": edges(time, 0.70, vbn), "vsnk": 0.25, "vcasn": 0.90}
    for line, base in bases.items():
        knots, levels = [time[0]], [0.0]
        for at, depth in dips[line]:
            knots += [at - 0.1e-6, at, at + 0.1e-6]
            levels += [0.0, depth, 0.0]
        columns[f"xfix.xdut.{line}"] = base + np.interp(time, knots + [time[-1]], levels + [0.0])
    # supply: 100 uA settled in WTA and 90 uA in LTA, with 25 and 50 uA more while CLEAR is high
    supply = np.zeros_like(time)
    for number, begin in enumerate(starts):
        lta = CASES[number][1]
        following = starts[number + 1] if number + 1 < len(starts) else time[-1] + 1
        inside = (time >= begin) & (time < following)
        supply[inside] = 90e-6 if lta else 100e-6
        fall = begin + clear_fall_us(number) * 1e-6
        supply[(time >= fall - 0.3e-6 - 1e-12) & (time <= fall + 1e-12)] += 50e-6 if lta else 25e-6
    columns["i_vdd"] = -supply
    columns.pop(drop, None)
    write(str(tmp_path), "start.txt", columns)


def test_start_settling_times(tmp_path):
    # the old word falls after the winner rises, a late fall alone, and a loser's glitch
    start_case(tmp_path, settle={TARGETS[0]: (1.6, 3.2), TARGETS[1]: (2.4, 0.6), TARGETS[2]: (0.8, 0.5, 1.5, 4.1)})
    figures = measure.start(str(tmp_path))
    known = {TARGETS[0]: 3.2, TARGETS[1]: 2.4, TARGETS[2]: 4.1}
    for number, case in enumerate(CASES):
        assert figures[f"{case[0]}_us"] == pytest.approx(known.get(number, 1.0), abs=0.01), case[0]
    assert figures["low_level_us"] == pytest.approx(4.1, abs=0.01)
    assert figures["lead_us"] == pytest.approx(1.0, abs=0.01)
    assert figures["wrong_words"] == 0


@pytest.mark.parametrize("target, lead", [((6.1, 4.3), (2.2, 1.1)), ((4.3, 6.1), (1.1, 2.2))])
def test_start_rows_take_the_worst_of_their_own_group(tmp_path, target, lead):
    settle = {TARGETS[0]: (target[0], 0.6), TARGETS[-1]: (target[1], 0.6),
              LEADS[0]: (lead[0], 0.6), LEADS[-1]: (lead[1], 0.6), PREVIOUS[1]: (9.0, 0.6)}
    start_case(tmp_path, settle=settle)
    figures = measure.start(str(tmp_path))
    assert figures["low_level_us"] == pytest.approx(6.1, abs=0.01)
    assert figures["lead_us"] == pytest.approx(2.2, abs=0.01)
    assert figures[f"{CASES[PREVIOUS[1]][0]}_us"] == pytest.approx(9.0, abs=0.01)


@pytest.mark.parametrize("stuck", [(TARGETS[1], "low"), (len(CASES) - 1, "held")])
def test_start_counts_a_wrong_word_as_its_whole_window(tmp_path, stuck):
    start_case(tmp_path, stuck=stuck)
    figures = measure.start(str(tmp_path))
    window = make_start.TARGET_US - make_start.START_DELAY_US
    assert figures[f"{CASES[stuck[0]][0]}_us"] == pytest.approx(window, abs=0.01)
    assert figures["low_level_us"] == pytest.approx(window, abs=0.01)
    assert figures["wrong_words"] == 1


def test_start_samples_at_the_fall_of_clear(tmp_path):
    start_case(tmp_path)
    figures = measure.start(str(tmp_path))
    assert any(CASES[number - 1][3] == 8 for number in TARGETS)
    for number in TARGETS:
        name, winner, previous = CASES[number][0], CASES[number][3], CASES[number - 1][3]
        since = clear_fall_us(number)
        assert figures[f"{name}_y_v"] == pytest.approx(0.40 + 0.10 * since, abs=1e-4)
        assert figures[f"{name}_z_winner_v"] == pytest.approx(0.30 + 0.05 * winner - 0.02 * since, abs=1e-4)
        assert figures[f"{name}_z_previous_v"] == pytest.approx(0.30 + 0.05 * previous - 0.02 * since, abs=1e-4)
    assert not any(f"{CASES[number][0]}_y_v" in figures for number in LEADS + PREVIOUS)


def test_start_bias_excursion(tmp_path):
    start_case(tmp_path)
    figures = measure.start(str(tmp_path))
    assert figures["vbn_step_mv"] == pytest.approx(37, abs=0.1)
    assert figures["vsnk_step_mv"] == pytest.approx(21, abs=0.1)
    assert figures["vcasn_step_mv"] == pytest.approx(12, abs=0.1)
    assert figures["lta_after_wta_vbn_mv"] == pytest.approx(37, abs=0.1)
    assert figures["lta_after_wta_vsnk_mv"] == pytest.approx(0, abs=0.1)
    assert figures["wta_after_lta_vcasn_mv"] == pytest.approx(12, abs=0.1)
    assert figures["wta_after_lta_vbn_mv"] == pytest.approx(0, abs=0.1)


def test_start_supply_through_clear(tmp_path):
    start_case(tmp_path)
    figures = measure.start(str(tmp_path))
    assert figures["wta_clear_supply_ua"] == pytest.approx(125.0, abs=0.1)
    assert figures["wta_settled_supply_ua"] == pytest.approx(100.0, abs=0.1)
    assert figures["lta_clear_supply_ua"] == pytest.approx(140.0, abs=0.1)
    assert figures["lta_settled_supply_ua"] == pytest.approx(90.0, abs=0.1)


def test_start_fails_without_its_table(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.start(str(tmp_path))


@pytest.mark.parametrize("drop", ["clear", "win_floor", "xfix.xdut.z8", "xfix.xdut.vcasn", "i_vdd"])
def test_start_fails_on_a_missing_column(tmp_path, drop):
    start_case(tmp_path, drop=drop)
    with pytest.raises(measure.MeasureError):
        measure.start(str(tmp_path))


@pytest.mark.parametrize("falls", [[], [0.8, 3.5]])
def test_start_fails_without_exactly_one_clear_fall(tmp_path, falls):
    start_case(tmp_path, falls={TARGETS[2]: falls})
    with pytest.raises(measure.MeasureError):
        measure.start(str(tmp_path))


def test_start_fails_on_a_short_record(tmp_path):
    start_case(tmp_path, count=len(CASES) - 1)
    with pytest.raises(measure.MeasureError):
        measure.start(str(tmp_path))


# OFFSET

@pytest.mark.parametrize("trade", [-1.3, 0.7])
def test_offset_finds_the_trade_point(tmp_path, trade):
    lead = np.linspace(-8, 8, 321)
    write(str(tmp_path), "offset.txt", {"lead_pct": lead, "z3": 0.5 + 0.05 * np.tanh(lead - trade), "z4": 0.5})
    write(str(tmp_path), "offset_lta.txt", {"lead_pct": lead, "z3": 0.5 + 0.05 * np.tanh(lead + 2 * trade), "z4": 0.5})
    figures = measure.offset(str(tmp_path))
    assert figures["pair_pct"] == pytest.approx(trade, abs=0.01)
    assert figures["lta_pair_pct"] == pytest.approx(-2 * trade, abs=0.01)


@pytest.mark.parametrize("flat", ["offset.txt", "offset_lta.txt"])
def test_offset_fails_without_a_crossing(tmp_path, flat):
    lead = np.linspace(-8, 8, 321)
    for name in ("offset.txt", "offset_lta.txt"):
        z3 = 0.6 if name == flat else 0.5 + 0.05 * np.tanh(lead)
        write(str(tmp_path), name, {"lead_pct": lead, "z3": z3, "z4": 0.5})
    with pytest.raises(measure.MeasureError):
        measure.offset(str(tmp_path))


# COMPARATOR

def comparator_case(tmp_path, trip=0.9015, rise_at=1.08e-6, fall_at=4.03e-6):
    sweep = np.linspace(0.85, 0.95, 1001)
    write(str(tmp_path), "comparator_trip.txt", {"v-sweep": sweep, "out": 0.9 + 0.9 * np.tanh((sweep - trip) / 2e-3),
                                                 "half": 0.9, "vth_level": 0.9})
    time = np.linspace(0, 7e-6, 7001)
    out = np.where((time >= rise_at) & (time < fall_at), 1.8, 0.0)
    write(str(tmp_path), "comparator_step.txt", {"time": time, "inp": 0.9, "out": out, "half": 0.9, "vth": 0.9,
                                                 "t_rise": 1.005e-6, "t_fall": 4.005e-6})


def test_comparator_offset_and_slower_edge(tmp_path):
    comparator_case(tmp_path)
    figures = measure.comparator(str(tmp_path))
    assert figures["offset_mv"] == pytest.approx(1.5, abs=0.01)
    assert figures["vth_v"] == pytest.approx(0.9)
    assert figures["rise_delay_us"] == pytest.approx(0.075, abs=0.002)
    assert figures["fall_delay_us"] == pytest.approx(0.025, abs=0.002)
    assert figures["delay_us"] == figures["rise_delay_us"]


@pytest.mark.parametrize("rise_at, fall_at", [(0.5e-6, 4.03e-6), (8e-6, 9e-6), (1.08e-6, 8e-6)])
def test_comparator_fails_when_an_edge_is_missing(tmp_path, rise_at, fall_at):
    comparator_case(tmp_path, rise_at=rise_at, fall_at=fall_at)
    with pytest.raises(measure.MeasureError):
        measure.comparator(str(tmp_path))


def test_comparator_fails_without_a_trip(tmp_path):
    comparator_case(tmp_path, trip=1.2)
    with pytest.raises(measure.MeasureError):
        measure.comparator(str(tmp_path))


# LOOP

def loop_case(tmp_path, name, gain, pole1, pole2):
    frequency = np.logspace(0, 9, 901)
    transfer = gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
    write(str(tmp_path), f"loop_{name}.txt", {"frequency": frequency, "loop_mag": np.abs(transfer),
                                               "loop_phase": np.degrees(np.unwrap(np.angle(transfer)))})


LOOP_CASES = ("close_losers", "main", "mid_losers", "far_losers", "low_current",
              "lta_main", "lta_20ua", "lta_2ua", "lta_1ua", "lta_zero")


def test_loop_two_pole_margin(tmp_path):
    # unity gain at the second pole gives 45 degrees
    for name in LOOP_CASES:
        loop_case(tmp_path, name, 1e4, 1e2, 1e7)
    loop_case(tmp_path, "main", 1e4 * np.sqrt(2), 1e2, 1e6)
    figures = measure.loop(str(tmp_path))
    assert figures["lta_phase_margin_deg"] > 80
    assert figures["phase_margin_deg"] == pytest.approx(45, abs=1)
    assert figures["pm_others_9ua_deg"] == pytest.approx(45, abs=1)
    assert figures["unity_gain_khz"] == pytest.approx(1e3, rel=0.05)
    assert figures["pm_others_2ua_deg"] > 80
    assert figures["pm_2ua_deg"] > 80


@pytest.mark.parametrize("worst", ["close_losers", "main", "mid_losers", "far_losers"])
def test_loop_takes_the_worst_loser_level(tmp_path, worst):
    # 45 degrees at 2 MHz in one case at 10 uA, about 84 degrees at 1 MHz in the others
    for name in LOOP_CASES:
        loop_case(tmp_path, name, 1e4, 1e2, 1e7)
    loop_case(tmp_path, worst, 2e4 * np.sqrt(2), 1e2, 2e6)
    figures = measure.loop(str(tmp_path))
    assert figures["phase_margin_deg"] == pytest.approx(45, abs=1)
    assert figures["unity_gain_khz"] == pytest.approx(2e3, rel=0.05)


def test_loop_leaves_the_low_current_case_out_of_the_worst(tmp_path):
    for name in LOOP_CASES:
        loop_case(tmp_path, name, 1e4, 1e2, 1e7)
    loop_case(tmp_path, "low_current", 1e4 * np.sqrt(2), 1e2, 1e6)
    figures = measure.loop(str(tmp_path))
    assert figures["phase_margin_deg"] > 80
    assert figures["pm_2ua_deg"] == pytest.approx(45, abs=1)


def test_loop_fails_without_unity_gain(tmp_path):
    for name in LOOP_CASES:
        loop_case(tmp_path, name, 0.5, 1e2, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.loop(str(tmp_path))


def test_loop_fails_when_the_phase_leads_at_unity_gain(tmp_path):
    # a right-half-plane pole lifts the phase to +90 deg at unity gain, which would read as 270 deg
    for name in LOOP_CASES:
        loop_case(tmp_path, name, 1e4, 1e2, 1e7)
    frequency = np.logspace(0, 9, 901)
    transfer = 1e4 / ((1 - 1j * frequency / 1e2) * (1 + 1j * frequency / 1e7))
    write(str(tmp_path), "loop_far_losers.txt", {"frequency": frequency, "loop_mag": np.abs(transfer),
                                                 "loop_phase": np.degrees(np.unwrap(np.angle(transfer)))})
    with pytest.raises(measure.MeasureError):
        measure.loop(str(tmp_path))


def test_loop_fails_without_the_far_losers(tmp_path):
    for name in LOOP_CASES:
        if name != "far_losers":
            loop_case(tmp_path, name, 1e4, 1e2, 1e7)
    with pytest.raises(measure.MeasureError):
        measure.loop(str(tmp_path))


# BIAS

def test_bias_subtracts_twice_the_inputs(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    columns = {"time": time, "t_from": 5e-6, "t_to": 15e-6, "i_vdd": -(2 * 81e-6 + 50e-6)}
    for pin in range(8):
        columns[f"i_pin{pin}"] = 11e-6 if pin == 0 else 10e-6
    write(str(tmp_path), "bias.txt", columns)
    columns = dict(columns, i_vdd=-(81e-6 + 60e-6))
    write(str(tmp_path), "bias_lta.txt", columns)
    figures = measure.bias(str(tmp_path))
    assert figures["current_ua"] == pytest.approx(50, abs=0.01)
    assert figures["lta_current_ua"] == pytest.approx(60, abs=0.01)
    assert figures["supply_ua"] == pytest.approx(212, abs=0.01)
    assert figures["lta_supply_ua"] == pytest.approx(141, abs=0.01)


def test_bias_fails_on_a_short_window(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    columns = {"time": time, "t_from": 5e-6, "t_to": 8e-6, "i_vdd": -1e-4}
    for pin in range(8):
        columns[f"i_pin{pin}"] = 10e-6
    write(str(tmp_path), "bias.txt", columns)
    with pytest.raises(measure.MeasureError):
        measure.bias(str(tmp_path))


def test_function_open_word_still_judges_flags(tmp_path):
    function_case(tmp_path, "one_hot5", open_word=True)
    assert measure.function(str(tmp_path))["errors"] == 0
    function_case(tmp_path, "multi", open_word=True)
    assert measure.function(str(tmp_path))["errors"] == 1


# Y BOOST

def boost_table(folder, name, level=0.27, half_at=0.08, full=4e-6, sweep_to=0.8):
    x = np.arange(0.1, sweep_to + 1e-9, 0.5e-3)
    current = full / (1 + np.exp(-(x - level - half_at) / 0.012))
    mcg = 60e-9 * np.exp(-(x - level) / 0.035)
    write(folder, name, {"v-sweep": x, "boost": current, "mcg": mcg, "ibcg": 60e-9})


def test_boost_threshold_from_the_level_that_vmcg_sets(tmp_path):
    boost_table(tmp_path, "boost_0.txt", level=0.27, half_at=0.08)
    boost_table(tmp_path, "boost_1.txt", level=0.2, half_at=0.07, full=0.25e-6)
    figures = measure.boost(str(tmp_path))
    assert figures["level_v"] == pytest.approx(0.27, abs=1e-4)
    assert figures["threshold_mv"] == pytest.approx(80, abs=0.5)
    assert figures["full_ua"] == pytest.approx(4.0, rel=1e-3)
    assert figures["onset_mv"] < figures["threshold_mv"]
    assert figures["lta_threshold_mv"] == pytest.approx(70, abs=0.5)
    assert figures["lta_full_ua"] == pytest.approx(0.25, rel=1e-3)


def test_boost_fails_on_a_short_sweep(tmp_path):
    boost_table(tmp_path, "boost_0.txt", sweep_to=0.6)
    boost_table(tmp_path, "boost_1.txt")
    with pytest.raises(measure.MeasureError):
        measure.boost(str(tmp_path))


def test_boost_fails_without_a_boost(tmp_path):
    boost_table(tmp_path, "boost_0.txt", full=1e-12)
    boost_table(tmp_path, "boost_1.txt")
    with pytest.raises(measure.MeasureError):
        measure.boost(str(tmp_path))


# MODE BUFFER

def mode_buffer_table(folder, level, vdd=1.8, tau=10e-9, stuck=0.0):
    time = np.arange(0, 1000e-9, 0.1e-9)
    high = float(level)
    mode = ramp(time, 100e-9, 101e-9, 0, high) - ramp(time, 600e-9, 601e-9, 0, high)
    clear = ramp(time, 300e-9, 301e-9, 0, high) - ramp(time, 800e-9, 801e-9, 0, high)

    def follow(start, stop, rising):
        up = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
        down = np.where(time > stop, 1 - np.exp(-(time - stop) / tau), 0.0)
        wave = vdd * (up - up * down) if rising else vdd * (1 - up + up * down)
        return wave

    ltah = follow(100.5e-9, 600.5e-9, True)
    wtah = follow(100.5e-9, 600.5e-9, False) + stuck
    clrl = follow(300.5e-9, 800.5e-9, False)
    write(folder, f"mode_buffer_{level}.txt", {"time": time, "mode": mode, "clear": clear, "ltah": ltah,
                                              "wtah": wtah, "clrl": clrl, "vdd": vdd, "high": high})


def test_mode_buffer_settling_and_delay(tmp_path):
    mode_buffer_table(tmp_path, "1.6")
    mode_buffer_table(tmp_path, "1.95", tau=20e-9)
    figures = measure.mode_buffer(str(tmp_path))
    assert figures["delay_ns"] == pytest.approx(20e-9 * np.log(2) * 1e9, abs=0.2)
    assert figures["settle_ns"] == pytest.approx(20 * np.log(1.8 / 0.01), abs=0.3)
    assert figures["clrl_settle_ns"] == pytest.approx(figures["settle_ns"], abs=0.01)


def test_mode_buffer_fails_off_its_rail(tmp_path):
    mode_buffer_table(tmp_path, "1.6", stuck=0.02)
    mode_buffer_table(tmp_path, "1.95")
    with pytest.raises(measure.MeasureError):
        measure.mode_buffer(str(tmp_path))


def test_mode_buffer_fails_without_its_second_level(tmp_path):
    mode_buffer_table(tmp_path, "1.6")
    with pytest.raises(measure.MeasureError):
        measure.mode_buffer(str(tmp_path))
