#!/usr/bin/env python3
# Types out function.sp beside this script: the whole-macro power-up and decision sequence with
# its expected words. Usage: python3 benches/make_function.py
import os

ONE_HOT_OPEN = 1 << 14
MODE_SHIFT = 15
SLOT_US = 17.0
FIRST_US = 10.0
RESET_US = 8.0
RAMP_US = 5.0
CLOCK_NS = 20
SETTLE = 252
EDGE_NS = 100

# (name, input currents in uA, LTA, expected ONE_HOT, INDEX, VALID, NONE, MULTI). MODE is expected to
# equal LTA. In the loser-take-all slots the smallest input wins, and the ceiling cell (the floor cell
# in the winner-take-all mode) sinks 24 uA, so NONE means that no input is under 24 uA.
CASES = []
for cell in range(8):
    currents = [10.0] * 8
    currents[cell] = 12.0
    CASES.append((f"cell {cell} leads by 20 percent", currents, 0, 1 << cell, cell, 1, 0, 0))
CASES.append(("cells 2 and 5 tie at 12 uA", [10, 10, 12, 10, 10, 12, 10, 10], 0, 0x24, 0, 1, 0, 1))
CASES.append(("no input", [0.0] * 8, 0, 0x00, 0, 1, 1, 0))
# An exact tie keeps whichever cells led before it for far longer than a slot, because nothing
# pulls equal cells apart. ONE_HOT is therefore left open and only INDEX and the flags are judged.
CASES.append(("eight-way tie at 10 uA", [10.0] * 8, 0, None, 0, 1, 0, 1))
CASES.append(("LTA from WTA, cell 3 smallest by 20 percent", [12, 12, 12, 10, 12, 12, 12, 12], 1, 0x08, 3, 1, 0, 0))
CASES.append(("LTA, cell 6 smallest by 20 percent", [12, 12, 12, 12, 12, 12, 10, 12], 1, 0x40, 6, 1, 0, 0))
CASES.append(("LTA, cells 1 and 4 tie at 10 uA", [12, 10, 12, 12, 10, 12, 12, 12], 1, 0x12, 0, 1, 0, 1))
CASES.append(("LTA, input 5 at zero", [10, 10, 10, 10, 10, 0, 10, 10], 1, 0x20, 5, 1, 0, 0))
CASES.append(("LTA, every input at 26 uA, over the ceiling", [26.0] * 8, 1, 0x00, 0, 1, 1, 0))
# With every input at zero the eight cells tie on their 1 uA sinks, an exact tie as above.
CASES.append(("LTA, every input at zero", [0.0] * 8, 1, None, 0, 1, 0, 1))
CASES.append(("WTA from LTA, cell 7 leads by 20 percent", [10, 10, 10, 10, 10, 10, 10, 12], 0, 0x80, 7, 1, 0, 0))


# wta_decode's outputs in the order of its cosim vector, each with the deck node it is bridged to
OUTPUTS = ([(f"d_oh{bit}", f"one_hot{bit}") for bit in range(7, -1, -1)]
           + [(f"d_i{bit}", f"index{bit}") for bit in range(2, -1, -1)]
           + [("d_valid", "valid"), ("d_none", "none"), ("d_multi", "multi"), ("d_mode", "mode"),
              ("d_clear", "clear")])


def clock_lines(reset_us):
    # The clock only reaches the logic, so it is made on the digital side. An analog pulse
    # source at 50 MHz puts four breakpoints a period into the transient, and a run took 16 minutes
    # against 36 s with the oscillator.
    return ["vclock_control clock_control 0 0",
            "aclock clock_control d_clk clock_source",
            f".model clock_source d_osc(cntl_array=[-1 1] freq_array=[{1e3 / CLOCK_NS:g}e6 {1e3 / CLOCK_NS:g}e6]"
            " duty_cycle=0.5 init_phase=180 rise_delay=1n fall_delay=1n)",
            f"vrst rst_n 0 pwl(0 0 {reset_us}u 0 {reset_us + 0.002:.6g}u {{vccd}})"]


def logic_lines(settle, bridged):
    """wta_decode in d_cosim with its bridges; bridged lists the (digital, deck) outputs brought out."""
    settle_bits = " ".join("vccd" if settle >> bit & 1 else "0" for bit in range(9, -1, -1))
    return [
        f"abridge_ctl [rst_n start lta {settle_bits}]",
        "+ [d_rst_n d_start d_lta d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0] adc_vccd",
        "abridge_win [win7 win6 win5 win4 win3 win2 win1 win0 win_floor]",
        "+ [d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_wf] adc_vdd",
        "adecode [d_clk d_rst_n d_start d_lta d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0",
        "+ d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_wf]",
        "+ [" + " ".join(digital for digital, _ in OUTPUTS) + "]",
        "+ wta_decode_cosim",
        "* MODE and CLEAR leave the logic at VCCD level and drive the macro's pins of those names.",
        "abridge_out [" + " ".join(digital for digital, _ in bridged) + "]",
        "+ [" + " ".join(node for _, node in bridged) + "] dac_vccd",
        ".model adc_vccd adc_bridge in_low={vccd/2} in_high={vccd/2}",
        ".model adc_vdd adc_bridge in_low={vdd/2} in_high={vdd/2}",
        ".model dac_vccd dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=1n t_fall=1n",
        "* The logic is compiled by Verilator. Icarus through ivlng can deadlock as its thread starts.",
        '.model wta_decode_cosim d_cosim simulation="./wta_decode_cosim.so"',
    ]


def control_lines():
    """Opening of the control block, shared with the start bench's generator."""
    return ["", ".control", "set num_threads=1", "option klu", "set wr_singlescale", "set wr_vecnames"]


def code(lta, one_hot, index, valid, none, multi):
    word = ONE_HOT_OPEN if one_hot is None else one_hot
    return word | index << 8 | (valid | none << 1 | multi << 2) << 11 | lta << MODE_SHIFT


def pwl(points):
    text = " ".join(f"{t:.6g}u {v:.6g}" for t, v in points)
    return f"pwl({text})"


def steps(values):
    """A pwl of one value a slot, each stepping at the slot's start."""
    points = [(0.0, values[0])]
    for slot in range(1, len(CASES)):
        start = FIRST_US + SLOT_US * slot
        points.append((start, values[slot - 1]))
        points.append((start + EDGE_NS / 1000, values[slot]))
    return pwl(points)


def input_source(pin):
    # an ideal sink in the winner-take-all slots
    return f"i{pin} iin{pin} 0 " + steps([0.0 if lta else currents[pin] * 1e-6
                                          for _, currents, lta, *_ in CASES])


def reference_source(pin):
    # the array's nfet_01v8 output in the loser-take-all slots, mirrored from this reference
    return f"iref{pin} 0 ref{pin} " + steps([currents[pin] * 1e-6 if lta else 0.0
                                             for _, currents, lta, *_ in CASES])


def main():
    lines = [
        "* gopal-argmax whole macro with its logic: power-up, then one decision a slot",
        "* Generated by make_function.py, edit that script",
        ".include $ROOT/spice/wta_core.spice",
        ".include $ROOT/spice/wta_macro.spice",
        ".include $ROOT/benches/fixture.spice",
        "",
        "* SUPPLIES",
        f"vdd vdd 0 pwl(0 0 {RAMP_US}u {{vdd}})",
        f"vccd vccd 0 pwl(0 0 {RAMP_US}u {{vccd}})",
        "xfix iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7",
        "+ win0 win1 win2 win3 win4 win5 win6 win7 win_floor mode clear vdd vccd 0 fixture",
        "",
        "* MATCH CURRENTS",
    ]
    lines += [f"* slot {slot}: {case[0]}" for slot, case in enumerate(CASES)]
    lines += [input_source(pin) for pin in range(8)]
    lines += [f"xsink{pin} iin{pin} ref{pin} 0 array_sink" for pin in range(8)]
    lines += [reference_source(pin) for pin in range(8)]

    lines += ["", "* CLOCK, RESET AND START"] + clock_lines(RESET_US)
    start = ["0 0"]
    for slot in range(len(CASES)):
        begin = FIRST_US + SLOT_US * slot + 0.2
        start.append(f"{begin:.6g}u 0 {begin + 0.002:.6g}u {{vccd}} {begin + 0.1:.6g}u {{vccd}} {begin + 0.102:.6g}u 0")
    lines.append("vstart start 0 pwl(" + "\n+ ".join(start) + ")")
    # LTA is taken with START, so it steps with the inputs, 0.2 us before it
    lta = [(0.0, 0)]
    for slot in range(1, len(CASES)):
        begin = FIRST_US + SLOT_US * slot
        if CASES[slot][2] != CASES[slot - 1][2]:
            lta += [(begin, CASES[slot - 1][2]), (begin + 0.002, CASES[slot][2])]
    lines.append("vlta lta 0 pwl(" + " ".join(f"{t:.6g}u {{vccd}}" if v else f"{t:.6g}u 0"
                                               for t, v in lta) + ")")

    lines += ["", f"* LOGIC (SETTLE = {SETTLE} cycles of {CLOCK_NS} ns)"] + logic_lines(SETTLE, OUTPUTS)

    checks = [(FIRST_US - 0.5, code(0, 0, 0, 0, 0, 0))]
    for slot, case in enumerate(CASES):
        checks.append((FIRST_US + SLOT_US * (slot + 1) - 0.5, code(*case[2:])))
    mark = ["0 0"]
    for at, _ in checks:
        mark.append(f"{at - 0.01:.6g}u 0 {at:.6g}u 1 {at + 0.05:.6g}u 1 {at + 0.06:.6g}u 0")
    lines += [
        "",
        "* CHECK MARKS AND EXPECTED WORDS",
        "* expected = ONE_HOT + 256 INDEX + 2048 (VALID + 2 NONE + 4 MULTI) + 32768 MODE, read at each",
        "* rising mark",
        "* 16384 in place of ONE_HOT leaves the word open",
        "vmark check 0 pwl(" + "\n+ ".join(mark) + ")",
        "vexpected expected 0 pwl(" + "\n+ ".join(staircase(checks)) + ")",
    ]

    stop = FIRST_US + SLOT_US * len(CASES)
    outputs = " ".join([f"one_hot{bit}" for bit in range(8)] + [f"index{bit}" for bit in range(3)])
    lines += control_lines() + [
        "save v(vccd) v(check) v(expected) " + " ".join(f"v({name})" for name in outputs.split())
        + " v(valid) v(none) v(multi) v(mode) v(lta)",
        "shell ln -sf $ROOT/build/cosim/wta_decode_cosim.so wta_decode_cosim.so",
        f"tran 10n {stop:g}u 0 50n",
        f"let checks = time * 0 + {len(checks)}",
        f"wrdata function.txt vccd check expected checks {outputs} valid none multi mode",
        ".endc",
        ".end",
    ]
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "function.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def staircase(checks):
    # each expected word holds from just after the previous mark until just after its own
    points = [f"0 {checks[0][1]}"]
    for (at, value), (_, following) in zip(checks, checks[1:]):
        points.append(f"{at + 0.1:.6g}u {value} {at + 0.11:.6g}u {following}")
    return points


if __name__ == "__main__":
    main()
