#!/usr/bin/env python3

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
VECTORS = {"wta": os.path.join(ROOT, "tests", "cases", "model_vectors.txt"),
           "lta": os.path.join(ROOT, "tests", "cases", "model_vectors_lta.txt")}
DECKS = {"wta": ("decision.sp", "model_vectors.sp", "i"), "lta": ("decision_lta.sp", "model_vectors_lta.sp", "iref")}
MODEL_SOURCES = [os.path.join(BENCHES, "model_tb.sv"), os.path.join(ROOT, "model", "wta_model.sv")]

CELLS = 9
TIED = 7            # cells sharing the lead before the decision step
REFERENCE = 10e-6   # level at which r_z is given
LEVELS = ("2e-6", "10e-6", "20e-6")
VECTOR_HOLD_NS = 300  # the model starts from its operating point, so a short hold shows that it stays
SLOPES = ("0.02", "0.05", "0.1", "0.2", "0.5", "1", "2")
# The decision decks run as signoff runs its own. The block runs and the vectors leave out HSPICE
# compatibility, under which every point of a DC sweep needs gmin stepping and the sweep takes ten
# times as long; their operating points agree within 1 uV either way, and the vectors' outputs
# within 1 fV.
SIGNOFF_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
BLOCK_INIT = "set num_threads=1\nset ng_nomodcheck\n"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# The loop's parameters are measured in each mode, and the loser-take-all set carries the prefix lta_.
LOOP_PARAMS = (
    "c_z", "c_c", "r_c", "c_y", "ibcg", "s_cg", "i_cg", "s_x", "x_rep", "i_follower", "s_follower", "z_win",
    "i_boost", "x_boost", "s_boost", "tau_boost", "vth",
)
WTA_PARAMS = (
    ("vdd", "i_floor", "vt_m1", "beta_m1", "r_z", "r_z_exponent")
    + LOOP_PARAMS
    + ("cmp_offset", "cmp_delay_rise", "cmp_delay_fall", "cmp_charge_rise", "cmp_charge_fall")
)
LTA_PARAMS = (
    ("i_ceiling", "i_sink", "i_spec_p", "vt_p", "s_p", "r_p", "r_p_exponent", "v_sat", "c_pin", "z_pin",
     "w_pin", "i_clear", "v_clear")
    + tuple(f"lta_{name}" for name in LOOP_PARAMS)
)


# CROSSINGS

def crossing(x, y, level, rising, start=None):
    """First crossing of level in the given direction, after start if given."""
    above = np.asarray(y) > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    for index in changes:
        if above[index + 1] != rising:
            continue
        if start is not None and x[index + 1] < start:
            continue
        return measure.crossing_time(x, y, np.full(len(y), level), int(index))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")


# FITS

def fit_m1(levels, currents):
    """Square law through the lone winners: sqrt(I) = sqrt(beta / 2) (y - vt)."""
    gates = np.array([levels[level]["y"] for level in sorted(levels, key=float)])
    roots = np.sqrt(np.array(currents))
    slope, offset = np.polyfit(gates, roots, 1)
    if slope <= 0:
        raise MeasureError("M1 current does not rise with y")
    return {"vt_m1": float(-offset / slope), "beta_m1": float(2 * slope ** 2)}


def fit_r_z(levels):
    """r_z at 10 uA and its power of the level, from the 1% losers."""
    currents, resistances = [], []
    for level in sorted(levels, key=float):
        point = levels[level]
        separation = point["z7"] - point["z0"]
        if separation <= 0:
            raise MeasureError(f"1% loser above the winner at {level} A")
        currents.append(float(level))
        resistances.append(separation / (0.01 * float(level)))
    slope, offset = np.polyfit(np.log(currents), np.log(resistances), 1)
    return {"r_z": float(math.exp(offset + slope * math.log(REFERENCE))), "r_z_exponent": float(-slope)}


def fit_common_gate(source, into_y):
    """Net current into y near the replica level of x: cells ibcg (1 - exp(-(x - x_rep) / s_cg))."""
    x_rep = measure.zero_crossing(source, into_y)
    offset = source - x_rep
    keep = (offset >= -0.06) & (offset <= 0.04)
    if np.count_nonzero(keep) < 10:
        raise MeasureError("too few points of the sweep near the replica level")
    best = None
    for slope in np.arange(0.015, 0.1, 0.0002):
        shape = 1 - np.exp(-offset[keep] / slope)
        total = float(np.dot(shape, into_y[keep]) / np.dot(shape, shape))
        residual = float(np.sum((total * shape - into_y[keep]) ** 2))
        if best is None or residual < best[0]:
            best = (residual, total, slope)
    _, total, slope = best
    if total <= 0 or slope in (0.015, 0.1):
        raise MeasureError("no common-gate fit near the replica level")
    return {"x_rep": float(x_rep), "ibcg": total / CELLS, "s_cg": float(slope)}


def fit_boost(source, into_y, common):
    """y_boost as a logistic step in x, from what the common-gate devices leave unexplained."""
    offset = source - common["x_rep"]
    keep = offset >= 0
    rest = into_y[keep] - CELLS * common["ibcg"] * (1 - np.exp(-offset[keep] / common["s_cg"]))
    offset = offset[keep]
    full = float(np.mean(rest[-5:]))
    if full <= 0 or abs(rest[-10] - full) > 0.05 * full:
        raise MeasureError("y_boost does not reach a steady current within the sweep")
    half = crossing(offset, rest, full / 2, True)
    quarter = crossing(offset, rest, full / 4, True)
    three_quarters = crossing(offset, rest, 3 * full / 4, True)
    return {"i_boost": full, "x_boost": half, "s_boost": (three_quarters - quarter) / (2 * math.log(3))}


def fit_boost_lag(table, full, step=1e-6):
    """Time constant of y_boost's current after x steps up, from the 63% point of its rise."""
    time = measure.column(table, "time")
    into_y = measure.column(table, "into_y")
    start = measure.sample(time, into_y, step + 20e-9)
    final = float(np.mean(into_y[time > time[-1] - 0.2e-6]))
    if not final - start > 0.5 * full:
        raise MeasureError("y_boost's current does not rise after the step of x")
    # x's edge couples a spike into y, so the rise is taken from 20 ns after it.
    return {"tau_boost": crossing(time, into_y, start + (1 - math.exp(-1)) * (final - start), True,
                                  start=step + 20e-9) - step}


def fit_tails(source, into_x, common):
    """Tail current left to the followers at the replica level, and what the common-gate devices take."""
    follower = measure.sample(source, into_x, common["x_rep"])
    tails = measure.sample(source, into_x, common["x_rep"] + 6 * common["s_cg"])
    if follower <= 0 or tails <= follower:
        raise MeasureError("tail current does not rise above the replica level")
    # Where the common-gate devices take the whole tail current, with the followers off
    alone = measure.zero_crossing(source, into_x)
    if not alone < common["x_rep"]:
        raise MeasureError("the common-gate devices take the tails only above the replica level")
    return {"i_follower": follower, "i_cg": tails - follower,
            "s_x": float((common["x_rep"] - alone) / math.log(tails / (tails - follower)))}


def fit_capacitances(low, high, y_moved):
    """Capacitances from the admittances at 10 kHz, and Rc from the Cc branch at 1 MHz."""
    frequencies = [measure.constant(table, "frequency") for table in (low, high, y_moved)]
    if not np.allclose(frequencies, [1e4, 1e6, 1e4], rtol=1e-6):
        raise MeasureError("admittances not at 10 kHz, 1 MHz and 10 kHz")
    omega = 2 * math.pi * 1e4
    coupling = -measure.constant(low, "imag(y_yz)") / omega
    total_z = measure.constant(low, "imag(y_zz)") / omega
    total_y = measure.constant(y_moved, "imag(y_yy)") / omega
    branch = -(measure.constant(high, "real(y_yz)") + 1j * measure.constant(high, "imag(y_yz)"))
    figures = {"c_c": coupling, "c_z": total_z - coupling, "c_y": total_y - CELLS * coupling,
               "r_c": float((1 / branch).real)}
    for name, value in figures.items():
        if not value > 0:
            raise MeasureError(f"{name} is not positive ({value:.4g})")
    return figures


def fit_m1p(source_gates, currents):
    """M1P from weak to strong inversion, I = i_spec ln(1 + exp((v - vt) / s))^2, least squares in log I."""
    volts = np.asarray(source_gates, dtype=float)[:, None, None]
    logs = np.log(np.asarray(currents, dtype=float))[:, None, None]
    thresholds = np.arange(0.3, 1.3, 0.001)[None, :, None]
    slopes = np.arange(0.03, 0.15, 0.0005)[None, None, :]
    shape = 2 * np.log(np.log1p(np.exp((volts - thresholds) / slopes)))
    scale = np.mean(logs - shape, axis=0, keepdims=True)
    residual = np.sum((logs - shape - scale) ** 2, axis=0)
    at = np.unravel_index(np.argmin(residual), residual.shape)
    vt, slope = float(thresholds[0, at[0], 0]), float(slopes[0, 0, at[1]])
    if vt in (0.3, float(thresholds[0, -1, 0])) or slope in (0.03, float(slopes[0, 0, -1])):
        raise MeasureError("no M1P fit inside its search range")
    return {"i_spec_p": float(math.exp(scale[0, at[0], at[1]])), "vt_p": vt, "s_p": slope}


def m1p_current(params, source_gate):
    root = math.log1p(math.exp((source_gate - params["vt_p"]) / params["s_p"]))
    return params["i_spec_p"] * root * root


def fit_compliance(params, tie, level):
    """v_sat of the sink's fade, from a strong loser whose pin has left saturation."""
    gate, drain = tie["y"], tie["z7"]
    saturated = m1p_current(params, params["vdd"] - gate)
    channel = saturated - m1p_current(params, drain - gate)
    resistance = params["r_p"] * (saturated / REFERENCE) ** -params["r_p_exponent"]
    source = channel - channel / saturated * (drain - params["lta_z_win"]) / resistance
    ratio = source / (level + params["i_sink"])
    if not 0 < ratio < 1 or drain <= 0:
        raise MeasureError(f"strong loser's sink is not in compliance (ratio {ratio:.4g}, z {drain:.4g} V)")
    return {"v_sat": float(drain / math.atanh(ratio))}


Z_LOW = ("0.15", "0.2", "0.25", "0.3", "0.35")


def fit_pin_capacitance(folder, winner):
    """The pin's capacitance that joins z below the cascode's saturation, as a logistic step in z."""
    omega = 2 * math.pi * 1e4
    total = {float(level): measure.constant(measure.read_table(os.path.join(folder, f"z_low_lta_{level}.txt")),
                                            "imag(y_zz)") / omega for level in Z_LOW}
    lowest = min(total)
    added = total[lowest] - winner
    if not added > 0:
        raise MeasureError("no pin capacitance on a low z")
    levels, logits = [], []
    for level, capacitance in sorted(total.items()):
        share = (capacitance - winner) / added
        if 0.05 < share < 0.95:
            levels.append(level)
            logits.append(math.log(1 / share - 1))
    if len(levels) < 2:
        raise MeasureError("too few points on the pin capacitance's step")
    slope, offset = np.polyfit(levels, logits, 1)
    if slope <= 0:
        raise MeasureError("pin capacitance does not fall as z rises")
    return {"c_pin": float(added), "z_pin": float(-offset / slope), "w_pin": float(1 / slope)}


def fit_clear(gate, off, on):
    """MCLR's current into y, i_clear (1 - (1 - (vdd - y) / v_clear)^2) below v_clear across it."""
    across = float(np.max(gate)) - np.asarray(gate)
    current = np.asarray(on) - np.asarray(off)
    keep = across <= 0.9
    best = None
    for knee in np.arange(0.2, 1.5, 0.005):
        shape = np.where(across[keep] < knee, 1 - (1 - across[keep] / knee) ** 2, 1.0)
        total = float(np.dot(shape, current[keep]) / np.dot(shape, shape))
        residual = float(np.sum((total * shape - current[keep]) ** 2))
        if best is None or residual < best[0]:
            best = (residual, total, float(knee))
    _, total, knee = best
    if total <= 0 or knee in (0.2, 1.495):
        raise MeasureError("no fit of the clear switch")
    return {"i_clear": total, "v_clear": knee}


def fit_delays(slopes, delays):
    """Delay t0 + sqrt(2 Q / slope) of an integrating comparator, least squares in t0 and sqrt(2 Q)."""
    slopes = np.asarray(slopes, dtype=float)
    basis = np.column_stack([np.ones_like(slopes), 1 / np.sqrt(slopes)])
    (fixed, root), *_ = np.linalg.lstsq(basis, np.asarray(delays, dtype=float), rcond=None)
    if fixed <= 0 or root <= 0:
        raise MeasureError(f"comparator delays give no positive fit (t0 {fixed:.3g} s, sqrt(2Q) {root:.3g})")
    return float(fixed), float(root ** 2 / 2)


# BLOCK RUNS

def ngspice(folder, name, text, init=SIGNOFF_INIT):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(init)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    problems = [line for line in text.splitlines()
                if re.match(r"\s*(error|fatal)", line, re.I) or "simulation(s) aborted" in line
                or re.search(r"(measure|analysis|command) .*failed", line, re.I)]
    if result.returncode != 0 or problems:
        raise MeasureError(f"ngspice {name}: exit {result.returncode}, {problems[:3]}")


def template(name, header, netlist, **fields):
    with open(os.path.join(BENCHES, name)) as handle:
        text = handle.read()
    text = text.replace("@HEADER@", header).replace("@NETLIST@", netlist).replace("@ROOT@", ROOT)
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    if re.search(r"@[A-Z]+@", text):
        raise MeasureError(f"{name}: placeholder left unfilled")
    return text


def read_point(folder, name):
    table = measure.read_table(os.path.join(folder, name))
    return {key: float(values[0]) for key, values in table.items()}


def block_parameters(folder, header, netlist):
    ngspice(folder, "model_blocks", template("model_blocks.sp", header, netlist), BLOCK_INIT)
    ngspice(folder, "model_comparator", template("model_comparator.sp", header, netlist), BLOCK_INIT)

    levels = {level: read_point(folder, f"lone_winner_{level}.txt") for level in LEVELS}
    tie = read_point(folder, "tie.txt")
    nominal = levels["10e-6"]
    params = {"vdd": float(os.environ["SIGNOFF_VDD"]), "i_floor": nominal["i_floor"],
              "z_win": nominal["z7"], "vth": nominal["vth"]}
    if not nominal["z0"] < nominal["vth"] < nominal["z7"]:
        raise MeasureError("VTH does not lie between the 1% loser and the winner at 10 uA")
    params.update(fit_m1(levels, [1.01 * float(level) for level in sorted(levels, key=float)]))
    params.update(fit_r_z(levels))
    params["s_follower"] = (nominal["z7"] - tie["z0"]) / math.log(TIED)
    if params["s_follower"] <= 0:
        raise MeasureError("tie sits above the lone winner")

    sweep = measure.read_table(os.path.join(folder, "y_current.txt"))
    source = measure.column(sweep, "v-sweep")
    into_y = measure.column(sweep, "into_y")
    if np.any(measure.column(sweep, "z0") > nominal["vth"]):
        raise MeasureError("a z rose during the sweep of x, so the followers were not off")
    common = fit_common_gate(source, into_y)
    params.update(common)
    params.update(fit_boost(source, into_y, common))
    params.update(fit_boost_lag(measure.read_table(os.path.join(folder, "boost_step.txt")), params["i_boost"]))
    params.update(fit_tails(source, measure.column(sweep, "into_x"), common))

    params.update(fit_capacitances(*(measure.read_table(os.path.join(folder, name))
                                     for name in ("z_moved_10k.txt", "z_moved_1meg.txt", "y_moved.txt"))))

    trip = measure.read_table(os.path.join(folder, "comparator_trip.txt"))
    level = measure.zero_crossing(measure.column(trip, "v-sweep"),
                                  measure.column(trip, "v(win)") - measure.column(trip, "half"))
    params["cmp_offset"] = level - measure.constant(trip, "vth_level")
    rises, falls = [], []
    for slope in SLOPES:
        table = measure.read_table(os.path.join(folder, f"comparator_{slope}.txt"))
        time = measure.column(table, "time")
        z = measure.column(table, "v(z)")
        output = measure.column(table, "v(win)")
        half = measure.constant(table, "half")
        at = measure.constant(table, "vth_level") + params["cmp_offset"]
        up = crossing(time, z, at, True)
        down = crossing(time, z, at, False)
        rises.append(crossing(time, output, half, True, start=up) - up)
        falls.append(crossing(time, output, half, False, start=down) - down)
    slopes = [float(slope) * 1e6 for slope in SLOPES]
    params["cmp_delay_rise"], params["cmp_charge_rise"] = fit_delays(slopes, rises)
    params["cmp_delay_fall"], params["cmp_charge_fall"] = fit_delays(slopes, falls)
    return params


def block_parameters_lta(folder, header, netlist, params):
    """The loser-take-all twins of the loop's parameters, M1P, the sinks and the clear switch."""
    ngspice(folder, "model_blocks_lta", template("model_blocks_lta.sp", header, netlist), BLOCK_INIT)
    levels = {level: read_point(folder, f"lone_winner_lta_{level}.txt") for level in LEVELS}
    tie = read_point(folder, "tie_lta.txt")
    sink = read_point(folder, "sink_lta.txt")
    nominal = levels["10e-6"]
    found = {"lta_z_win": nominal["z7"], "lta_vth": nominal["vth"], "i_sink": sink["i_sink"],
             "i_ceiling": sink["ceiling_total"] - sink["i_sink"]}
    if not nominal["z0"] < nominal["vth"] < nominal["z7"]:
        raise MeasureError("VTH does not lie between the 1% loser and the winner at 10 uA in LTA")
    if not 0 < found["i_sink"] < found["i_ceiling"]:
        raise MeasureError("cell sink and ceiling current out of order")
    found["lta_s_follower"] = (nominal["z7"] - tie["z0"]) / math.log(TIED)
    if found["lta_s_follower"] <= 0:
        raise MeasureError("tie sits above the lone winner in LTA")

    ordered = sorted(levels, key=float)
    found.update(fit_m1p([params["vdd"] - levels[level]["y"] for level in ordered],
                         [0.99 * float(level) + found["i_sink"] for level in ordered]))
    resistances = []
    for level in ordered:
        table = measure.read_table(os.path.join(folder, f"winner_slope_lta_{level}.txt"))
        slope = np.polyfit(measure.column(table, "v-sweep"), measure.column(table, "into_z"), 1)[0]
        if slope >= 0:
            raise MeasureError(f"winner's current does not fall with its z at {level} A in LTA")
        resistances.append(-1 / slope)
    currents = [0.99 * float(level) + found["i_sink"] for level in ordered]
    power, offset = np.polyfit(np.log(currents), np.log(resistances), 1)
    found["r_p"] = float(math.exp(offset + power * math.log(REFERENCE)))
    found["r_p_exponent"] = float(-power)

    sweep = measure.read_table(os.path.join(folder, "y_current_lta.txt"))
    source = measure.column(sweep, "v-sweep")
    into_y = measure.column(sweep, "into_y")
    common = fit_common_gate(source, into_y)
    parts = dict(common)
    parts.update(fit_boost(source, into_y, common))
    parts.update(fit_boost_lag(measure.read_table(os.path.join(folder, "boost_step_lta.txt")), parts["i_boost"]))
    parts.update(fit_tails(source, measure.column(sweep, "into_x"), common))
    parts.update(fit_capacitances(*(measure.read_table(os.path.join(folder, name))
                                    for name in ("z_moved_lta_10k.txt", "z_moved_lta_1meg.txt",
                                                 "y_moved_lta.txt"))))
    found.update({f"lta_{name}": value for name, value in parts.items()})
    winner = measure.constant(measure.read_table(os.path.join(folder, "z_moved_lta_10k.txt")),
                              "imag(y_zz)") / (2 * math.pi * 1e4)
    found.update(fit_pin_capacitance(folder, winner))

    found.update(fit_compliance({**params, **found}, tie, 11e-6))
    off = measure.read_table(os.path.join(folder, "clear_off.txt"))
    on = measure.read_table(os.path.join(folder, "clear_on.txt"))
    found.update(fit_clear(measure.column(off, "v-sweep"), measure.column(off, "into_y"),
                           measure.column(on, "into_y")))
    return found


def write_params(path, params, first_line, names=WTA_PARAMS + LTA_PARAMS):
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasureError(f"parameters not measured: {missing}")
    with open(path, "w") as handle:
        handle.write(f"# {first_line}\n")
        for name in names:
            handle.write(f"{name} {params[name]:.6e}\n")


# DECISION STIMULUS

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def decision_stimulus(path):
    """Input currents as breakpoints, the step's midpoint and the record length of the decision deck."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    sources, midpoint, stop = {}, None, None
    for line in lines:
        match = (re.fullmatch(r"i([0-7]) iin\1 0 (.+)", line.strip(), re.I)
                 or re.fullmatch(r"iref([0-7]) 0 ref\1 (.+)", line.strip(), re.I))
        if match:
            value = match.group(2).strip()
            wave = re.fullmatch(r"pwl\((.*)\)", value, re.I)
            if wave:
                numbers = [spice_number(field) for field in wave.group(1).split()]
                if len(numbers) % 2 or len(numbers) < 4:
                    raise MeasureError(f"odd breakpoint list in '{line}'")
                sources[int(match.group(1))] = (numbers[0::2], numbers[1::2])
            else:
                sources[int(match.group(1))] = ([0.0], [spice_number(value)])
        match = re.fullmatch(r"let t_mid = time \* 0 \+ (\S+)", line.strip())
        if match:
            midpoint = spice_number(match.group(1))
        match = re.fullmatch(r"tran \S+ (\S+)( .*)?", line.strip())
        if match:
            stop = spice_number(match.group(1))
    if sorted(sources) != list(range(8)) or midpoint is None or stop is None:
        raise MeasureError(f"{path}: eight match currents, t_mid and tran not all found")
    return sources, midpoint, stop


def stimulus_rows(sources):
    times = sorted({time for breakpoints, _ in sources.values() for time in breakpoints})
    rows = []
    for time in times:
        rows.append([time] + [float(np.interp(time, *sources[cell])) for cell in range(8)])
    return rows


def transistor_decision_deck(header, netlist, deck):
    with open(os.path.join(BENCHES, deck)) as handle:
        lines = handle.read().splitlines()
    core = [line for line in lines if re.fullmatch(r"\.include \$ROOT/spice/wta_core\.spice", line.strip())]
    if len(core) != 1:
        raise MeasureError(f"{deck} does not include the core once")
    body = [line.replace("$ROOT", ROOT) for line in lines[1:] if line not in core]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


# MODEL RUNS

def model_environment(folder):
    scratch = os.path.join(folder, "icarus")
    os.makedirs(scratch, exist_ok=True)
    return dict(os.environ, TMPDIR=scratch, TMP=scratch, TEMP=scratch)


def compile_model(folder):
    binary = os.path.join(folder, "model_tb.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, *MODEL_SOURCES], cwd=folder,
                            capture_output=True, text=True, env=model_environment(folder))
    if result.returncode != 0 or not os.path.isfile(binary):
        raise MeasureError(f"iverilog: {result.stderr.strip()[-500:]}")
    return binary


def run_model(folder, binary, params, name, rows, stop_ns, mode="wta"):
    stimulus = os.path.join(folder, f"{name}.stimulus")
    record = os.path.join(folder, f"{name}.record")
    with open(stimulus, "w") as handle:
        for time, *currents in rows:
            handle.write(f"{time * 1e9:.6f} " + " ".join(f"{value:.6e}" for value in currents) + "\n")
    result = subprocess.run(["vvp", "-n", binary, f"+params={params}", f"+stimulus={stimulus}",
                             f"+record={record}", f"+stop_ns={stop_ns}", f"+lta={int(mode == 'lta')}"],
                            cwd=folder, capture_output=True, text=True, env=model_environment(folder))
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError(f"model run {name}: {(result.stdout + result.stderr).strip()[-500:]}")
    return read_record(record, stop_ns)


def read_record(path, stop_ns):
    """Output changes of the model, as (time in ns, word of nine bits), ending with the stop time."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["time_ns"] + measure.WINNER_COLUMNS:
            raise MeasureError(f"{path}: unexpected header")
        events = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != 10 or not all(re.fullmatch(r"-?[0-9]+", field) for field in fields):
                raise MeasureError(f"{path}:{number}: garbled line")
            time, *bits = (int(field) for field in fields)
            if any(bit not in (0, 1) for bit in bits) or (events and time <= events[-1][0]):
                raise MeasureError(f"{path}:{number}: bad word or time")
            events.append((time, tuple(bool(bit) for bit in bits)))
    if not events or events[0][0] != 0:
        raise MeasureError(f"{path}: no word at power-up")
    if events[-1][0] > stop_ns:
        raise MeasureError(f"{path}: change after the stop time")
    return events, stop_ns


def model_decision_time(record, start_ns, winner):
    """Time from start to the last output change, with the final word that cell alone."""
    events, stop_ns = record
    if stop_ns - start_ns < 15000:
        raise MeasureError("model record ends less than 15 us after the step")
    if list(events[-1][1]) != measure.one_hot(winner):
        raise MeasureError(f"model's final word {measure.bits(events[-1][1])} is not cell {winner} alone")
    changes = [time for time, _ in events if time > start_ns]
    if not changes:
        raise MeasureError("model outputs did not change after the step")
    return (changes[-1] - start_ns) * 1e-9


def error_pct(model, transistors):
    if not transistors > 0:
        raise MeasureError("transistor decision time is not positive")
    return abs(model - transistors) / transistors * 100


# VECTORS

def read_vectors(path):
    vectors = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split("#")[0].split()
            if not fields:
                continue
            try:
                currents = [float(field) * 1e-6 for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if len(currents) != 8:
                raise MeasureError(f"{path}:{number}: {len(currents)} currents, 8 expected")
            vectors.append(currents)
    if len(vectors) != 20:
        raise MeasureError(f"{path}: {len(vectors)} vectors, 20 expected")
    return vectors


def vector_control(vectors, source="i"):
    lines = []
    for number, currents in enumerate(vectors):
        lines += [f"alter {source}{cell} = {current:.6e}" for cell, current in enumerate(currents)]
        lines += ["op", f"wrdata vector_{number}.txt vdd " + " ".join(measure.WINNER_COLUMNS)]
    return "\n".join(lines)


def transistor_word(table):
    """Comparator word of a settled vector, or None where an output sits between the rails."""
    supply = measure.constant(table, "vdd")
    levels = [measure.constant(table, name) / supply for name in measure.WINNER_COLUMNS]
    if any(0.1 < level < 0.9 for level in levels):
        return None
    return tuple(level > 0.5 for level in levels)


def model_word(record):
    """Word of a model run that held its power-up word throughout, else None."""
    events, _ = record
    return events[0][1] if len(events) == 1 else None


def count_mismatches(transistor_words, model_words):
    if len(transistor_words) != len(model_words) or not transistor_words:
        raise MeasureError("vector words missing")
    return sum(1 for ours, theirs in zip(model_words, transistor_words)
               if ours is None or theirs is None or ours != theirs)


# COMMAND BENCH

def corner_run(mode):
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set; run through signoff") from None
    decision_deck, vector_deck, source = DECKS[mode]
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    vectors = read_vectors(VECTORS[mode])

    # The transistors' decision and vectors need no parameter of the model, so they run beside the
    # block runs, in a folder of their own because each ngspice run reads the folder's .spiceinit.
    transistor_folder = os.path.join(folder, "transistors")
    os.makedirs(transistor_folder, exist_ok=True)

    def transistor_runs():
        ngspice(transistor_folder, "decision", transistor_decision_deck(header, netlist, decision_deck))
        ngspice(transistor_folder, "vectors",
                template(vector_deck, header, netlist, VECTORS=vector_control(vectors, source)), BLOCK_INIT)

    with ThreadPoolExecutor(max_workers=1) as pool:
        transistor_job = pool.submit(transistor_runs)

        # The loser-take-all bench measures both modes, so that its file serves the model in both.
        params = block_parameters(folder, header, netlist)
        names = WTA_PARAMS
        if mode == "lta":
            params.update(block_parameters_lta(folder, header, netlist, params))
            names = WTA_PARAMS + LTA_PARAMS
        transistor_job.result()
    params_path = os.path.join(folder, "params.txt")
    write_params(params_path, params, f"Generated by benches/model.py from block runs at corner {corner}", names)

    transistors = measure.decision(transistor_folder)["time_us"] * 1e-6
    transistor_words = [transistor_word(measure.read_table(os.path.join(transistor_folder, f"vector_{number}.txt")))
                        for number in range(len(vectors))]

    binary = compile_model(folder)
    sources, midpoint, stop = decision_stimulus(os.path.join(BENCHES, decision_deck))
    record = run_model(folder, binary, params_path, "model_decision", stimulus_rows(sources),
                       int(round(stop * 1e9)), mode)
    model = model_decision_time(record, midpoint * 1e9, 7)
    model_words = [model_word(run_model(folder, binary, params_path, f"model_vector_{number}",
                                        [[0.0] + currents], VECTOR_HOLD_NS, mode))
                   for number, currents in enumerate(vectors)]

    print(f"transistor_time_us = {transistors * 1e6:.6g}")
    print(f"model_time_us = {model * 1e6:.6g}")
    print(f"decision_error_pct = {error_pct(model, transistors):.6g}")
    print(f"winner_mismatches = {count_mismatches(transistor_words, model_words)}")


# DATASHEET CURVES

LEADS_PCT = (0.5, 1, 2, 5, 10, 15, 20, 25)
LEVELS_UA = (2, 3, 4, 6, 8, 10, 12, 15, 18)
LOW_LEVEL_POINTS = ((2, 1),)  # (level in uA, lead in %)
CURVE_LEVEL_UA = 10
CURVE_LEAD_PCT = 10
STEP_NS = 2000
CURVES = {
    "decision_vs_lead.csv": [(CURVE_LEVEL_UA, lead) for lead in LEADS_PCT],
    "decision_vs_level.csv": [(level, CURVE_LEAD_PCT) for level in LEVELS_UA],
    "decision_low_level.csv": list(LOW_LEVEL_POINTS),
}
CURVE_HEADER = "corner,level_ua,lead_pct,decision_time_us"
MODE_PREFIX = {"wta": "", "lta": "lta_"}


def step_rows(level, lead, mode="wta"):
    """Cell 7 steps from level (1 - lead) to level (1 + lead) in 10 ns, down in LTA, the others at level."""
    low, high = level * (1 - lead), level * (1 + lead)
    first, last = (low, high) if mode == "wta" else (high, low)
    before = [level] * 7 + [first]
    after = [level] * 7 + [last]
    return [[0.0] + before, [STEP_NS * 1e-9] + before, [(STEP_NS + 10) * 1e-9] + after]


def curve_point(folder, binary, params, corner, level_ua, lead_pct, mode):
    name = f"{MODE_PREFIX[mode]}{corner}_{level_ua:g}ua_{lead_pct:g}pct".replace(".", "p")
    rows = step_rows(level_ua * 1e-6, lead_pct / 100, mode)
    stop_ns = STEP_NS + 20000
    while True:
        try:
            record = run_model(folder, binary, params, name, rows, stop_ns, mode)
            time = model_decision_time(record, STEP_NS + 5, 7)
            if stop_ns - STEP_NS - time * 1e9 >= 10000:
                return corner, level_ua, lead_pct, time * 1e6
        except MeasureError:
            if stop_ns >= STEP_NS + 320000:
                raise
        stop_ns = STEP_NS + 4 * (stop_ns - STEP_NS)


def curves(arguments):
    folder = os.path.abspath(arguments.out)
    os.makedirs(folder, exist_ok=True)
    binary = compile_model(folder)
    corners = []
    for entry in arguments.params:
        corner, _, path = entry.partition("=")
        if not path or not os.path.isfile(path):
            raise MeasureError(f"'{entry}' is not CORNER=PARAMS with an existing file")
        corners.append((corner, os.path.abspath(path)))
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for table, points in CURVES.items():
            jobs = [pool.submit(curve_point, folder, binary, path, corner, level, lead, arguments.mode)
                    for corner, path in corners for level, lead in points]
            path = os.path.join(folder, MODE_PREFIX[arguments.mode] + table)
            with open(path, "w") as handle:
                handle.write(CURVE_HEADER + "\n")
                for job in jobs:
                    corner, level, lead, time = job.result()
                    handle.write(f"{corner},{level:g},{lead:g},{time:.4f}\n")
            print(path)


# AGAINST THE TRANSISTOR POINTS

POINTS_HEADER = "mode,corner,level_ua,lead_pct,transistor_us"
UNSETTLED = "unsettled"
ERROR_FLAG_PCT = 10


def read_csv(path, header):
    """Rows of a CSV as lists of fields, after a header that must match exactly."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines or lines[0] != header:
        raise MeasureError(f"{path}: header is not '{header}'")
    width = len(header.split(","))
    rows = [line.split(",") for line in lines[1:]]
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise MeasureError(f"{path}:{number}: {len(row)} fields, {width} expected")
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: '{text}' is not finite")
    return value


def model_times(folder, mode):
    """The model's decision time at every point of its curves, by (corner, level, lead)."""
    times = {}
    for table in CURVES:
        path = os.path.join(folder, MODE_PREFIX[mode] + table)
        for corner, level, lead, time in read_csv(path, CURVE_HEADER):
            times[corner, number(level, path), number(lead, path)] = number(time, path)
    return times


def compare(points_path, model_folder, modes):
    """Rows of mode, corner, level, lead, transistors, model and signed error; the error is None
    where the transistors never settled."""
    rows = []
    curves_of = {mode: model_times(model_folder, mode) for mode in modes}
    for mode, corner, level, lead, transistors in read_csv(points_path, POINTS_HEADER):
        if mode not in MODE_PREFIX:
            raise MeasureError(f"{points_path}: unknown mode '{mode}'")
        if mode not in modes:
            continue
        key = (corner, number(level, points_path), number(lead, points_path))
        if key not in curves_of[mode]:
            raise MeasureError(f"no model time for {mode} at {corner}, {key[1]:g} uA, {key[2]:g}%")
        time = curves_of[mode][key]
        if transistors == UNSETTLED:
            rows.append((mode, *key, None, time, None))
        else:
            measured = number(transistors, points_path)
            rows.append((mode, *key, measured, time, (time - measured) / measured * 100))
    if not rows:
        raise MeasureError(f"{points_path}: no points in mode {', '.join(modes)}")
    return rows


def comparison(arguments):
    modes = arguments.mode.split(",")
    if any(mode not in MODE_PREFIX for mode in modes):
        raise MeasureError(f"unknown mode in '{arguments.mode}', use wta, lta or both")
    table = [("mode", "corner", "point", "transistor_us", "model_us", "error_pct", "flag")]
    for mode, corner, level, lead, transistors, modelled, error in compare(arguments.points, arguments.model, modes):
        point = f"{level:g} uA {lead:g}%"
        if error is None:
            table.append((mode, corner, point, "", f"{modelled:.4f}", "", UNSETTLED))
        else:
            flag = "outside" if abs(error) > ERROR_FLAG_PCT else ""
            table.append((mode, corner, point, f"{transistors:.4f}", f"{modelled:.4f}", f"{error:+.1f}", flag))
    with open(arguments.out, "w") as handle:
        handle.write("".join(",".join(row) + "\n" for row in table))
    for row in table:
        print("{:4} {:8} {:12} {:>13} {:>8} {:>9} {}".format(*row))
    print(arguments.out)


def main(argv):
    parser = argparse.ArgumentParser(description="macro model against the transistors")
    commands = parser.add_subparsers(dest="command", required=True)
    corner = commands.add_parser("corner", help="block runs, parameters and both figures at the signoff corner")
    corner.add_argument("--mode", choices=("wta", "lta"), default="wta")
    sweep = commands.add_parser("curves", help="decision time against lead and level from the model")
    sweep.add_argument("--out", required=True)
    sweep.add_argument("--jobs", type=int, default=3)
    sweep.add_argument("--mode", choices=sorted(MODE_PREFIX), default="wta")
    sweep.add_argument("params", nargs="+", help="CORNER=PARAMS_FILE")
    against = commands.add_parser("compare", help="the model's curves against the transistor points")
    against.add_argument("--points", required=True, help="points.csv of benches/points.py")
    against.add_argument("--model", required=True, help="folder of the model's curves")
    against.add_argument("--mode", default="wta", help="modes to compare, with commas between them")
    against.add_argument("--out", required=True)
    arguments = parser.parse_args(argv[1:])
    try:
        if arguments.command == "corner":
            corner_run(arguments.mode)
        elif arguments.command == "curves":
            curves(arguments)
        else:
            comparison(arguments)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
