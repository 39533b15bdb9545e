#!/usr/bin/env python3

import math
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


# TABLES

def read_table(path):
    """Read a wrdata table written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if not header or not rows:
        raise MeasureError(f"{path}: empty")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: nan or inf in the data")
    table = {}
    for index, name in enumerate(header):
        table[name.lower()] = data[:, index]
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"column {name} missing") from None


def constant(table, name):
    values = column(table, name)
    return float(values[0])


# WAVEFORM MEASURES

def crossing_time(time, wave, threshold, index):
    """Linear crossing time between samples index and index + 1."""
    v0 = wave[index] - threshold[index]
    v1 = wave[index + 1] - threshold[index + 1]
    if v1 == v0:
        return float(time[index + 1])
    return float(time[index] + (time[index + 1] - time[index]) * (-v0) / (v1 - v0))


def settle_time(time, wave, threshold, start):
    """Final logic state and the last crossing into it after start (None if none after start)."""
    state = wave > threshold
    final = bool(state[-1])
    differs = np.nonzero(state != final)[0]
    differs = differs[time[differs] >= start] if len(differs) else differs
    if len(differs) == 0:
        return final, None
    return final, crossing_time(time, wave, threshold, int(differs[-1]))


def count_crossings(time, wave, threshold, start, stop):
    keep = (time >= start) & (time <= stop)
    state = (wave > threshold)[keep]
    return int(np.count_nonzero(state[1:] != state[:-1]))


def mean_over(time, wave, start, stop):
    """Time average of a wave from start to stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"span {start} to {stop} outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return float(np.trapezoid(values, points) / (stop - start))


def sample(time, wave, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"time {at} outside the record")
    return float(np.interp(at, time, wave))


def zero_crossing(x, y):
    """The one place where y changes sign; several or none is an error."""
    positive = y > 0
    changes = np.nonzero(positive[1:] != positive[:-1])[0]
    if len(changes) == 0:
        raise MeasureError("no crossing in the sweep")
    if len(changes) > 1:
        raise MeasureError(f"{len(changes)} crossings in the sweep")
    index = int(changes[0])
    if y[index + 1] == y[index]:
        return float(x[index + 1])
    return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


def phase_margin(frequency, magnitude, phase_deg):
    """Phase margin and unity-gain frequency of a loop gain with positive DC gain."""
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to 1")
    index = int(below[0]) - 1
    log_f = np.log10(frequency[index:index + 2])
    log_m = np.log10(magnitude[index:index + 2])
    fraction = -log_m[0] / (log_m[1] - log_m[0])
    unity = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
    # A phase that leads the DC phase at unity gain (a right-half-plane pole, or a wrapped phase)
    # gives a figure over 180 deg, which would read as a pass.
    if phase > 0:
        raise MeasureError(f"phase {phase:.1f} deg at unity gain leads the DC phase, no margin can be read")
    return 180.0 + float(phase), float(unity)


def word(values, threshold):
    return [bool(value > threshold) for value in values]


def one_hot(position, width=9):
    return [bit == position for bit in range(width)]


# BENCHES

WINNER_COLUMNS = [f"win{i}" for i in range(8)] + ["win_floor"]


def decision(folder):
    table = read_table(os.path.join(folder, "decision.txt"))
    time = column(table, "time")
    threshold = column(table, "vdd") / 2
    start = constant(table, "t_mid")
    if time[-1] - start < 15e-6:
        raise MeasureError("record ends less than 15 us after the step")
    finals, lasts = [], []
    for name in WINNER_COLUMNS:
        final, last = settle_time(time, column(table, name), threshold, start)
        finals.append(final)
        lasts.append(last)
    if finals != one_hot(7):
        raise MeasureError(f"final word {bits(finals)} is not cell 7 alone")
    if lasts[7] is None:
        raise MeasureError("cell 7 did not change after the step")
    return {"winner": 7, "time_us": (max(t for t in lasts if t is not None) - start) * 1e6}


# Each case with its mode's figure and the least time it must be held for that figure
# (case, group, shortest hold). The rows handover_time and handover_low_level hold the worst of
# both modes; each mode's own worst is printed beside them.
HANDOVER_CASES = (
    ("lead_swap", "wta_time_us", 5e-6),
    ("inputs_removed", "wta_time_us", 5e-6),
    ("floor_to_low_level", "wta_time_us", 5e-6),
    ("level_up", "wta_time_us", 5e-6),
    ("level_down", "wta_time_us", 5e-6),
    ("low_removed", "wta_time_us", 5e-6),
    ("floor_to_1pct", "wta_low_level_us", 12e-6),
    ("swap_1pct", "wta_low_level_us", 12e-6),
    ("level_1pct", "wta_time_us", 5e-6),
    ("down_1pct", "wta_low_level_us", 12e-6),
    ("mode_to_lta", "lta_time_us", 5e-6),
    ("lta_lead_swap", "lta_time_us", 5e-6),
    ("lta_ceiling", "lta_time_us", 5e-6),
    ("lta_ceiling_to_1pct", "lta_low_level_us", 12e-6),
    ("lta_swap_1pct", "lta_low_level_us", 12e-6),
    ("lta_level_1pct", "lta_time_us", 5e-6),
    ("lta_down_1pct", "lta_step_down_us", 12e-6),
    ("mode_to_wta", "lta_time_us", 5e-6),
)


def settled_word(table, time, threshold, start, stop):
    """Comparator word at the end of a window, and the last crossing into it (None if none)."""
    keep = (time >= start) & (time <= stop)
    finals, lasts = [], []
    for wave in WINNER_COLUMNS:
        final, last = settle_time(time[keep], column(table, wave)[keep], threshold[keep], start)
        finals.append(final)
        lasts.append(last)
    changed = [last for last in lasts if last is not None]
    return finals, max(changed) if changed else None


def case_starts(time, sequence, numbers):
    """Times at which the case counter steps onto each number; the record must end on the last."""
    starts = []
    for number in numbers:
        above = np.nonzero(sequence > number - 0.5)[0]
        if len(above) == 0 or above[0] == 0:
            raise MeasureError(f"case {number} has no start in the record")
        index = int(above[0]) - 1
        starts.append(crossing_time(time, sequence, np.full_like(time, number - 0.5), index))
    if round(float(sequence[-1])) != numbers[-1]:
        raise MeasureError(f"the record ends on case {round(float(sequence[-1]))}, not on case {numbers[-1]}")
    return starts


def handover(folder):
    table = read_table(os.path.join(folder, "handover.txt"))
    time = column(table, "time")
    threshold = column(table, "vdd") / 2
    sequence = column(table, "sequence")
    expected = column(table, "expected")
    starts = case_starts(time, sequence, range(1, len(HANDOVER_CASES) + 1))
    stops = starts[1:] + [float(time[-1])]
    for (name, _, hold), start, stop in zip(HANDOVER_CASES, starts, stops):
        if stop - start < hold:
            raise MeasureError(f"{name} is held for {(stop - start) * 1e6:.3g} us, under {hold * 1e6:.3g} us")

    figures, worst = {}, {}
    for (name, group, _), start, stop in zip(HANDOVER_CASES, starts, stops):
        winner = int(round(sample(time, expected, (start + stop) / 2)))
        finals, last = settled_word(table, time, threshold, start, stop)
        if finals != one_hot(winner):
            raise MeasureError(f"{name}: word {bits(finals)} at the end of its window, expected {bits(one_hot(winner))}")
        figures[f"{name}_us"] = (last - start) * 1e6 if last is not None else 0.0
        worst[group] = max(worst.get(group, 0.0), figures[f"{name}_us"])
    rows = {"time_us": max(worst["wta_time_us"], worst["lta_time_us"]),
            "low_level_us": max(worst["wta_low_level_us"], worst["lta_low_level_us"]),
            "lta_step_down_us": worst["lta_step_down_us"]}
    return {**rows, **worst, **figures}


def start(folder):
    from make_start import CASES, START_DELAY_US
    table = read_table(os.path.join(folder, "start.txt"))
    time = column(table, "time")
    threshold = column(table, "vdd") / 2
    sequence = column(table, "sequence")
    clear = column(table, "clear")
    clear_threshold = np.full_like(time, float(np.max(clear)) / 2)
    supply = column(table, "i_vdd")
    starts = case_starts(time, sequence, range(len(CASES)))
    # each window closes where the next case's inputs step, START_DELAY_US before its START
    stops = [begin - START_DELAY_US * 1e-6 for begin in starts[1:]] + [float(time[-1])]

    figures, groups, steps = {}, {}, {}
    previous = None
    wrong = 0
    for (name, _, _, winner, group), begin, stop in zip(CASES, starts, stops):
        keep = (time >= begin) & (time <= stop)
        finals, last = settled_word(table, time, threshold, begin, stop)
        # a word still wrong when the window closes counts as the whole window
        if finals != one_hot(winner):
            wrong += 1
            print(f"{name}: word {bits(finals)} at the end of its window, expected {bits(one_hot(winner))}",
                  file=sys.stderr)
            figures[f"{name}_us"] = (stop - begin) * 1e6
        else:
            figures[f"{name}_us"] = (last - begin) * 1e6 if last is not None else 0.0
        if group:
            groups[group] = max(groups.get(group, 0.0), figures[f"{name}_us"])

        falls = np.nonzero(keep[:-1] & (clear[:-1] > clear_threshold[:-1]) & (clear[1:] <= clear_threshold[1:]))[0]
        if len(falls) != 1:
            raise MeasureError(f"{name}: {len(falls)} falls of CLEAR in its window, expected 1")
        fall = crossing_time(time, clear, clear_threshold, int(falls[0]))
        if group == "target":
            figures[f"{name}_y_v"] = sample(time, column(table, "xfix.xdut.y"), fall)
            figures[f"{name}_z_winner_v"] = sample(time, column(table, f"xfix.xdut.z{winner}"), fall)
            figures[f"{name}_z_previous_v"] = sample(time, column(table, f"xfix.xdut.z{previous}"), fall)
        if name in ("wta_after_1pct_2ua", "lta_after_1pct_2ua"):
            rises = np.nonzero(keep[:-1] & (clear[:-1] <= clear_threshold[:-1]) & (clear[1:] > clear_threshold[1:]))[0]
            if len(rises) != 1:
                raise MeasureError(f"{name}: {len(rises)} rises of CLEAR in its window, expected 1")
            rise = crossing_time(time, clear, clear_threshold, int(rises[0]))
            mode = name[:3]
            figures[f"{mode}_clear_supply_ua"] = -mean_over(time, supply, rise, fall) * 1e6
            settled = begin - START_DELAY_US * 1e-6
            figures[f"{mode}_settled_supply_ua"] = -mean_over(time, supply, settled - 1e-6, settled) * 1e6
        through = (time >= begin) & (time <= fall + 1e-6)
        for line in ("vbn", "vsnk", "vcasn"):
            wave = column(table, f"xfix.xdut.{line}")
            step = float(np.max(np.abs(wave[through] - sample(time, wave, begin)))) * 1e3
            steps[line] = max(steps.get(line, 0.0), step)
            if name in ("lta_after_wta", "wta_after_lta"):
                figures[f"{name}_{line}_mv"] = step
        previous = winner

    rows = {"low_level_us": groups["target"], "lead_us": groups["lead"], "wrong_words": wrong}
    rows.update({f"{line}_step_mv": step for line, step in steps.items()})
    return {**rows, **figures}


def levels(table):
    """Headroom of a settled lone winner (cell 7 leading by 1 percent)."""
    value = {name: constant(table, name) for name in ("vdd", "x", "y", "z7", "vth", "vmcg", "vcasn", "pin7")}
    return {
        "x_v": value["x"],
        "y_v": value["y"],
        "z_winner_v": value["z7"],
        "mp2_vsd_v": value["vdd"] - value["z7"],
        "pin_v": value["pin7"],
        "vmcg_v": value["vmcg"],
        "vcasn_v": value["vcasn"],
    }


def psr(folder):
    table = read_table(os.path.join(folder, "psr.txt"))
    time = column(table, "time")
    threshold = column(table, "vdd") / 2
    start = constant(table, "t_square")
    if time[-1] - start < 5e-6:
        raise MeasureError("record ends less than 5 us after the square starts")
    settled = word([sample(time, column(table, name), start) for name in WINNER_COLUMNS],
                   sample(time, threshold, start))
    count = 0 if settled == one_hot(7) else 1
    for name in WINNER_COLUMNS:
        count += count_crossings(time, column(table, name), threshold, start, time[-1])
    return {"false_transitions": count}


FUNCTION_BITS = [f"one_hot{i}" for i in range(8)] + [f"index{i}" for i in range(3)]
ONE_HOT_OPEN = 1 << 14  # expected-word flag: the case leaves ONE_HOT open, flags and index are still judged
MODE_SHIFT = 15  # expected MODE, the logic's mode output to the macro


def function(folder):
    table = read_table(os.path.join(folder, "function.txt"))
    time = column(table, "time")
    threshold = column(table, "vccd") / 2
    check = column(table, "check")
    marks = np.nonzero((check[1:] > 0.5) & (check[:-1] <= 0.5))[0] + 1
    expected_count = int(round(constant(table, "checks")))
    if len(marks) != expected_count:
        raise MeasureError(f"{len(marks)} check marks, {expected_count} expected")
    errors = 0
    for mark in marks:
        at = float(time[mark])
        code = int(round(sample(time, column(table, "expected"), at)))
        got = {name: sample(time, column(table, name), at) > sample(time, threshold, at)
               for name in FUNCTION_BITS + ["valid", "none", "multi", "mode"]}
        one_hot_got = sum(got[f"one_hot{i}"] << i for i in range(8))
        index_got = sum(got[f"index{i}"] << i for i in range(3))
        flags_got = got["valid"] | got["none"] << 1 | got["multi"] << 2
        if not code & ONE_HOT_OPEN:
            errors += one_hot_got != code & 0xFF
        errors += index_got != (code >> 8) & 0x7
        errors += flags_got != (code >> 11) & 0x7
        errors += got["mode"] != (code >> MODE_SHIFT) & 1
    return {"errors": errors}


def resolve_margin(table, cell):
    """Least of the winner's z over VTH and VTH over the highest other z, in mV."""
    vth = constant(table, "vth")
    z = [constant(table, f"z{i}") for i in range(9)]
    loser = max(z[i] for i in range(9) if i != cell)
    return min(z[cell] - vth, vth - loser) * 1e3


def resolve(folder):
    figures = {}
    margins = {"1pct": [], "lta_1pct": []}
    for lead in ("1pct", "0p5pct", "lta_1pct"):
        wrong = 0
        for cell in range(8):
            table = read_table(os.path.join(folder, f"resolve_{lead}_{cell}.txt"))
            threshold = constant(table, "vdd") / 2
            outputs = word([constant(table, name) for name in WINNER_COLUMNS], threshold)
            wrong += outputs != one_hot(cell)
            if lead in margins:
                margins[lead].append(resolve_margin(table, cell))
        figures[f"wrong_{lead}"] = wrong
    figures["margin_mv"] = min(margins["1pct"])
    figures["lta_margin_mv"] = min(margins["lta_1pct"])
    figures.update(levels(read_table(os.path.join(folder, "resolve_1pct_7.txt"))))
    return figures


def macro(folder):
    figures = {}
    for lta, mode in ((0, "wta"), (1, "lta")):
        margins = []
        wrong = 0
        for cell in range(8):
            table = read_table(os.path.join(folder, f"macro_{lta}_{cell}.txt"))
            outputs = word([constant(table, name) for name in WINNER_COLUMNS], constant(table, "vdd") / 2)
            wrong += outputs != one_hot(cell)
            margins.append(resolve_margin(table, cell))
        figures[f"{mode}_margin_mv"] = min(margins)
        figures[f"{mode}_wrong"] = wrong
    figures["margin_mv"] = min(figures["wta_margin_mv"], figures["lta_margin_mv"])
    return figures


def core(folder):
    separations = []
    for cell in range(8):
        table = read_table(os.path.join(folder, f"core_{cell}.txt"))
        z = [constant(table, f"z{i}") for i in range(9)]
        separations.append((z[cell] - max(z[i] for i in range(9) if i != cell)) * 1e3)
    pin = read_table(os.path.join(folder, "core_pin_20ua.txt"))
    return {"separation_mv": min(separations), "pin_20ua_v": constant(pin, "pin7"),
            "mn0_vds_20ua_v": constant(pin, "mn0_drain7") - constant(pin, "pin7")}


# Unit ratios of the bias tree's outputs to IBIAS: the reference splits 5 uA into 2, 2 and 1 uA,
# a tail is one 8/2 unit, and the floor source is one of the two 8/4 units fed by one 8/2 unit.
BIAS_RATIOS = {"tail": 2 / 5, "tail_cmp": 2 / 5, "floor": 1 / 5}


def bias_tree(folder):
    wta = read_table(os.path.join(folder, "bias_tree_0.txt"))
    lta = read_table(os.path.join(folder, "bias_tree_1.txt"))
    reference = constant(wta, "ibias")
    if reference <= 0:
        raise MeasureError("no current into IBIAS")
    errors = {}
    for output, ratio in BIAS_RATIOS.items():
        current = constant(wta, output)
        if current <= 0:
            raise MeasureError(f"{output} carries no current")
        errors[output] = (current / (reference * ratio) - 1) * 100
    # In LTA the same pin sinks the ceiling's current, so the floor column turns negative.
    ceiling = -constant(lta, "floor")
    if ceiling <= 0:
        raise MeasureError("the ceiling sinks no current")
    return {"ratio_error_pct": max(abs(error) for error in errors.values()),
            "tail_error_pct": errors["tail"], "comparator_tail_error_pct": errors["tail_cmp"],
            "floor_error_pct": errors["floor"], "ceiling_ua": ceiling * 1e6,
            "ibcg_na": constant(wta, "ibcg") * 1e9, "lta_ibcg_na": constant(lta, "ibcg") * 1e9,
            "sink_ua": constant(lta, "sink") * 1e6, "pin_10ua_v": constant(wta, "pin")}


def replica_stack(folder):
    # Each servo must have settled: MCG takes what MICG gives within 1 nA (IbCG is 12 to 65 nA),
    # and M2 carries its 4 uA within 1 nA.
    figures = {}
    for mode, prefix in ((0, ""), (1, "lta_")):
        table = read_table(os.path.join(folder, f"replica_stack_{mode}.txt"))
        if abs(constant(table, "mcg_residual")) > 1e-9:
            raise MeasureError(f"MCG servo off by {constant(table, 'mcg_residual'):.3g} A")
        if abs(constant(table, "m2_current") - 4e-6) > 1e-9:
            raise MeasureError(f"M2 servo at {constant(table, 'm2_current'):.4g} A")
        figures[f"{prefix}vmcg_mv"] = (constant(table, "vmcg_replica") - constant(table, "vmcg_cell")) * 1e3
        figures[f"{prefix}vth_mv"] = (constant(table, "vth_replica") - constant(table, "vth_cell")) * 1e3
        figures[f"{prefix}x_replica_v"] = constant(table, "x_replica")
    figures["vmcg_error_mv"] = max(abs(figures["vmcg_mv"]), abs(figures["lta_vmcg_mv"]))
    figures["vth_error_mv"] = max(abs(figures["vth_mv"]), abs(figures["lta_vth_mv"]))
    return figures


def comparator(folder):
    trip = read_table(os.path.join(folder, "comparator_trip.txt"))
    vth = constant(trip, "vth_level")
    level = zero_crossing(column(trip, "v-sweep"), column(trip, "out") - column(trip, "half"))
    figures = {"offset_mv": (level - vth) * 1e3, "vth_v": vth}

    # Each step must find OUT on the other side of mid-supply and leave it there.
    step = read_table(os.path.join(folder, "comparator_step.txt"))
    time = column(step, "time")
    out = column(step, "out")
    half = column(step, "half")
    rise = constant(step, "t_rise")
    fall = constant(step, "t_fall")
    for edge, start, stop, final in (("rise", rise, fall, True), ("fall", fall, time[-1], False)):
        if (sample(time, out - half, start) > 0) == final:
            raise MeasureError(f"OUT already {'high' if final else 'low'} before the {edge} step")
        window = time <= stop
        state, last = settle_time(time[window], out[window], half[window], start)
        if state != final or last is None:
            raise MeasureError(f"OUT did not {edge} after the step")
        figures[f"{edge}_delay_us"] = (last - start) * 1e6
    figures["delay_us"] = max(figures["rise_delay_us"], figures["fall_delay_us"])
    return figures


def offset(folder):
    # In both modes lead_pct is how far cell 3 is ahead of cell 4 (larger in WTA, smaller in LTA),
    # and the figure is the lead at which their z cross.
    figures = {}
    for name, figure in (("offset.txt", "pair_pct"), ("offset_lta.txt", "lta_pair_pct")):
        table = read_table(os.path.join(folder, name))
        lead = column(table, "lead_pct")
        difference = column(table, "z3") - column(table, "z4")
        figures[figure] = zero_crossing(lead, difference)
    return figures


def loop(folder):
    # The winner at 10 uA is held wherever the others sit under it, from 1% below down to 2 uA,
    # and phase_margin_deg is the worst of those cases.
    figures = {}
    unity = {}
    names = {"close_losers": "pm_1pct_deg", "main": "pm_others_9ua_deg", "mid_losers": "pm_others_5ua_deg",
             "far_losers": "pm_others_2ua_deg", "low_current": "pm_2ua_deg",
             "lta_main": "lta_phase_margin_deg", "lta_20ua": "lta_pm_20ua_deg", "lta_2ua": "lta_pm_2ua_deg",
             "lta_1ua": "lta_pm_1ua_deg", "lta_zero": "lta_pm_zero_deg"}
    for case, name in names.items():
        table = read_table(os.path.join(folder, f"loop_{case}.txt"))
        figures[name], unity[case] = phase_margin(column(table, "frequency"), column(table, "loop_mag"),
                                                  column(table, "loop_phase"))
        if case in ("main", "lta_main"):
            prefix = "" if case == "main" else "lta_"
            figures[f"{prefix}dc_gain_db"] = 20 * math.log10(float(column(table, "loop_mag")[0]))

    worst = min(("close_losers", "main", "mid_losers", "far_losers"), key=lambda case: figures[names[case]])
    figures["phase_margin_deg"] = figures[names[worst]]
    figures["unity_gain_khz"] = unity[worst] / 1e3
    figures["lta_unity_gain_khz"] = unity["lta_main"] / 1e3
    return figures


def average_currents(path):
    """Supply current and summed pin current, averaged over the window that the table names."""
    table = read_table(path)
    time = column(table, "time")
    start, stop = constant(table, "t_from"), constant(table, "t_to")
    if start < time[0] or stop > time[-1] or stop - start < 9.999e-6:
        raise MeasureError("averaging window not inside the record or under 10 us")
    keep = (time >= start) & (time <= stop)

    def average(name):
        return float(np.trapezoid(column(table, name)[keep], time[keep]) / (time[keep][-1] - time[keep][0]))

    supply = -average("i_vdd")
    inputs = sum(average(f"i_pin{i}") for i in range(8))
    if inputs <= 0:
        raise MeasureError("summed input current is not positive")
    return supply, inputs


def bias(folder):
    # In WTA the supply carries each input twice (mirror and cell); in LTA it sources the common
    # current into every z, and what leaves through the pins is not the macro's own consumption.
    supply, inputs = average_currents(os.path.join(folder, "bias.txt"))
    lta_supply, lta_inputs = average_currents(os.path.join(folder, "bias_lta.txt"))
    return {"current_ua": (supply - 2 * inputs) * 1e6, "lta_current_ua": (lta_supply - lta_inputs) * 1e6,
            "supply_ua": supply * 1e6, "lta_supply_ua": lta_supply * 1e6}



# Y BOOST AND MODE BUFFER

BOOST_FRACTION = 0.5    # of the full boost, for the threshold
BOOST_FULL_AT = 0.4     # V above the level that VMCG sets, where the boost is taken as full
BOOST_ONSET = 10e-9     # A into y


def boost_curve(path):
    """Level that VMCG sets, full boost, and the rises of x above that level to half and to onset."""
    table = read_table(path)
    x = column(table, "v-sweep")
    current = column(table, "boost")
    level = zero_crossing(x, column(table, "mcg") - column(table, "ibcg"))
    if level + BOOST_FULL_AT > x[-1]:
        raise MeasureError(f"{path}: sweep ends under {BOOST_FULL_AT} V above the level {level:.4f} V")
    full = float(np.interp(level + BOOST_FULL_AT, x, current))
    if full <= BOOST_ONSET:
        raise MeasureError(f"{path}: full boost {full:.3g} A is no boost")
    beyond = x >= level
    half = zero_crossing(x[beyond], current[beyond] - BOOST_FRACTION * full)
    onset = zero_crossing(x[beyond], current[beyond] - BOOST_ONSET)
    return {"level_v": level, "full_ua": full * 1e6, "threshold_mv": (half - level) * 1e3,
            "onset_mv": (onset - level) * 1e3, "steady_pa": float(np.interp(level, x, current)) * 1e12}


def boost(folder):
    figures = boost_curve(os.path.join(folder, "boost_0.txt"))
    lta = boost_curve(os.path.join(folder, "boost_1.txt"))
    figures.update({f"lta_{name}": value for name, value in lta.items()})
    return figures


MODE_BUFFER_MARGIN = 0.01   # V from the rail
MODE_BUFFER_OUTPUTS = {("mode", True): (("wtah", False), ("ltah", True)),
                       ("mode", False): (("wtah", True), ("ltah", False)),
                       ("clear", True): (("clrl", False),),
                       ("clear", False): (("clrl", True),)}


def input_edges(time, wave, threshold, name):
    """Times of the one rising and the one falling crossing of an input."""
    high = wave > threshold
    changes = np.nonzero(high[1:] != high[:-1])[0]
    if len(changes) != 2 or high[changes[0] + 1] != True:
        raise MeasureError(f"{name} does not rise once and fall once")
    threshold = np.full_like(wave, threshold)
    return [(crossing_time(time, wave, threshold, int(index)), bool(high[index + 1])) for index in changes]


def mode_buffer(folder):
    delays, settles, errors, clear_settles = [], [], [], []
    for level in ("1.6", "1.95"):
        table = read_table(os.path.join(folder, f"mode_buffer_{level}.txt"))
        time = column(table, "time")
        vdd = constant(table, "vdd")
        high = constant(table, "high")
        edges = []
        for name in ("mode", "clear"):
            edges += [(at, name, rising) for at, rising in input_edges(time, column(table, name), high / 2, name)]
        edges.sort()
        for number, (start, name, rising) in enumerate(edges):
            # each window ends 1 ns before the next input edge, whose own outputs then move
            stop = edges[number + 1][0] - 1e-9 if number + 1 < len(edges) else time[-1]
            keep = (time >= start) & (time <= stop)
            for output, to_high in MODE_BUFFER_OUTPUTS[(name, rising)]:
                wave = column(table, output)[keep]
                when = time[keep]
                rail = vdd if to_high else 0.0
                error = np.abs(wave - rail)
                where = f"{output} after {name} {'rises' if rising else 'falls'} with the input at {level} V"
                if error[-1] > MODE_BUFFER_MARGIN:
                    raise MeasureError(f"{where}: {error[-1] * 1e3:.1f} mV from its rail at the window's end")
                outside = np.nonzero(error > MODE_BUFFER_MARGIN)[0]
                if len(outside) == 0:
                    raise MeasureError(f"{where}: already at its rail when the input moved")
                margin = np.full_like(error, MODE_BUFFER_MARGIN)
                settle = crossing_time(when, error, margin, int(outside[-1])) - start
                # A strong input can take an output through half the supply before its own midpoint,
                # so the crossing is looked for from the start of the input's edge on.
                early = (time >= start - 2e-9) & (time <= stop)
                wave = column(table, output)[early]
                half = np.full_like(wave, vdd / 2)
                crossed = np.nonzero((wave > vdd / 2) == to_high)[0]
                if len(crossed) == 0 or crossed[0] == 0:
                    raise MeasureError(f"{where}: no crossing of half the supply")
                delay = crossing_time(time[early], wave, half, int(crossed[0]) - 1) - start
                delays.append(delay)
                settles.append(settle)
                errors.append(float(error[-1]))
                if output == "clrl":
                    clear_settles.append(settle)
    return {"settle_ns": max(settles) * 1e9, "delay_ns": max(delays) * 1e9,
            "clrl_settle_ns": max(clear_settles) * 1e9, "rail_error_mv": max(errors) * 1e3}

# NOISE

NOISE_CASES = [(mode, level) for mode in ("wta", "lta") for level in (2, 10, 20)]
NOISE_BAND_LOW_HZ = 1e3  # under 1/(2 pi 20 us), the slowest decision's own scale
NOISE_PREFIX = re.compile(r"^inoise_total[._]")


def band_edge(frequency, magnitude, low):
    """Frequency above low at which the magnitude has fallen 3 dB from its value at low."""
    if low < frequency[0] or low > frequency[-1]:
        raise MeasureError(f"{low} Hz outside the sweep")
    reference = np.interp(np.log(low), np.log(frequency), magnitude)
    above = frequency >= low
    drop = 20 * np.log10(magnitude[above] / reference) + 3
    return float(10 ** zero_crossing(np.log10(frequency[above]), drop))


def band_rms(frequency, density, low, high):
    """RMS over low to high of a noise density, interpolated as a power law between samples."""
    if low < frequency[0] or high > frequency[-1] or high <= low:
        raise MeasureError(f"band {low:.4g} to {high:.4g} Hz outside the sweep")
    if np.any(density <= 0):
        raise MeasureError("noise density not positive")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.exp(np.interp(np.log(points), np.log(frequency), np.log(density ** 2)))
    return float(np.sqrt(np.trapezoid(power * points, np.log(points))))


def read_listing(path):
    """Input-referred rms of every noise source, from a 'print all' of ngspice's noise2 plot."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    listing = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, equals, value = line.partition(" = ")
            if not equals:
                raise MeasureError(f"{path}:{number}: not 'name = value'")
            try:
                listing[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    listing = {name: value for name, value in listing.items() if name.startswith("inoise_total")}
    if "inoise_total" not in listing:
        raise MeasureError(f"{path}: no inoise_total")
    if not all(math.isfinite(value) and value >= 0 for value in listing.values()):
        raise MeasureError(f"{path}: negative, nan or inf noise")
    return listing


def noise_devices(listing):
    """Each device's input-referred rms, by instance; a device is an entry with sources of its own."""
    devices = {}
    for name in listing:
        for separator in "._":
            parent = name.rsplit(separator, 1)[0]
            if parent not in (name, "inoise_total") and parent in listing:
                devices[NOISE_PREFIX.sub("", parent)] = listing[parent]
    total = listing["inoise_total"]
    if abs(sum(value ** 2 for value in devices.values()) - total ** 2) > 0.01 * total ** 2:
        raise MeasureError("the devices' noise does not add up to inoise_total")
    return devices


def noise_case(folder, mode, level):
    """Figures of one point, and each device's share of the noise power in percent."""
    case = f"{mode}_{level}ua"
    state = read_table(os.path.join(folder, f"state_{case}.txt"))
    if word([constant(state, name) for name in WINNER_COLUMNS], constant(state, "vdd") / 2) != one_hot(7):
        raise MeasureError(f"{case}: cell 7 is not the only winner at the operating point")

    ac = read_table(os.path.join(folder, f"ac_{case}.txt"))
    high = band_edge(column(ac, "frequency"), column(ac, "transimpedance"), NOISE_BAND_LOW_HZ)
    spectrum = read_table(os.path.join(folder, f"noise_{case}.txt"))
    frequency, density = column(spectrum, "frequency"), column(spectrum, "inoise_spectrum")
    total = band_rms(frequency, density, NOISE_BAND_LOW_HZ, high)

    # The listing covers the whole sweep, which ends one point past the band.
    listing = read_listing(os.path.join(folder, f"devices_{case}.txt"))
    sweep = band_rms(frequency, density, frequency[0], frequency[-1])
    if abs(listing["inoise_total"] - sweep) > 0.05 * sweep:
        raise MeasureError(f"{case}: inoise_total {listing['inoise_total']:.4g} A, the spectrum {sweep:.4g} A")
    power = listing["inoise_total"] ** 2
    shares = {name: 100 * value ** 2 / power for name, value in noise_devices(listing).items()}

    # Everything outside xdut is the bench's (the array's sources and sinks, the reference, the flop
    # loads), so its noise is kept out of the macro's.
    bench = sum(share for name, share in shares.items() if not re.match(r"\w\.xfix\.xdut\.", name))
    rc = sum(share for name, share in shares.items() if re.match(r"r\.xfix\.xdut\.xcore\.", name))
    rms = total * math.sqrt(1 - bench / 100)
    lead = 0.01 * level * 1e3
    figures = {"band_low_hz": NOISE_BAND_LOW_HZ, "band_high_hz": high, "rms_na": rms * 1e9,
               "lead_1pct_na": lead, "ratio": rms * 1e9 / lead,
               "bench_na": total * math.sqrt(bench / 100) * 1e9, "rc_pct": 100 * rc / (100 - bench)}
    return figures, shares


def noise(folder):
    figures = {}
    for mode, level in NOISE_CASES:
        case, _ = noise_case(folder, mode, level)
        figures.update({f"{mode}_{level}ua_{name}": value for name, value in case.items()})
    return figures


def bits(values):
    return "".join("1" if value else "0" for value in reversed(values))


BENCHES = {
    "decision": decision,
    "decision_lta": decision,
    "handover": handover,
    "start": start,
    "psr": psr,
    "psr_lta": psr,
    "function": function,
    "resolve": resolve,
    "offset": offset,
    "loop": loop,
    "bias": bias,
    "bias_tree": bias_tree,
    "replica_stack": replica_stack,
    "core": core,
    "macro": macro,
    "comparator": comparator,
    "noise": noise,
    "boost": boost,
    "mode_buffer": mode_buffer,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [folder]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"{argv[1]}: measure failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
