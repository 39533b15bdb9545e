#!/usr/bin/env python3
# Types out function.sp: the whole-macro power-up and decision sequence with its expected words.

SLOT_US = 11.0
FIRST_US = 10.0
RESET_US = 8.0
RAMP_US = 5.0
SETTLE = 60
EDGE_NS = 100

# (name, input currents in uA, expected ONE_HOT, INDEX, VALID, NONE, MULTI)
CASES = []
for cell in range(8):
    currents = [10.0] * 8
    currents[cell] = 12.0
    CASES.append((f"cell {cell} leads by 20 percent", currents, 1 << cell, cell, 1, 0, 0))
CASES.append(("cells 2 and 5 tie at 12 uA", [10, 10, 12, 10, 10, 12, 10, 10], 0x24, 0, 1, 0, 1))
CASES.append(("no input", [0.0] * 8, 0x00, 0, 1, 1, 0))
# The tie starts from the no-input state, so all eight z rise together. From a two-way tie the
# former leaders would hold on for far longer than a slot, because nothing pulls an exact tie apart.
CASES.append(("eight-way tie at 10 uA", [10.0] * 8, 0xFF, 0, 1, 0, 1))


def code(one_hot, index, valid, none, multi):
    return one_hot | index << 8 | (valid | none << 1 | multi << 2) << 11


def pwl(points):
    text = " ".join(f"{t:.6g}u {v:.6g}" for t, v in points)
    return f"pwl({text})"


def input_source(pin):
    points = [(0.0, CASES[0][1][pin] * 1e-6)]
    for slot in range(1, len(CASES)):
        start = FIRST_US + SLOT_US * slot
        points.append((start, CASES[slot - 1][1][pin] * 1e-6))
        points.append((start + EDGE_NS / 1000, CASES[slot][1][pin] * 1e-6))
    text = " ".join(f"{t:.6g}u {v:.6g}" for t, v in points)
    return f"i{pin} iin{pin} 0 pwl({text})"


def main():
    lines = [
        "* gopal-argmax whole macro with its logic: power-up, then one decision a slot",
        ".include $ROOT/spice/wta_core.spice",
        ".include $ROOT/spice/wta_macro.spice",
        ".include $ROOT/benches/fixture.spice",
        "",
        "* SUPPLIES",
        f"vdd vdd 0 pwl(0 0 {RAMP_US}u {{vdd}})",
        f"vccd vccd 0 pwl(0 0 {RAMP_US}u {{vccd}})",
        "xfix iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7",
        "+ win0 win1 win2 win3 win4 win5 win6 win7 win_floor vdd vccd 0 fixture",
        "",
        "* MATCH CURRENTS",
    ]
    lines += [f"* slot {slot}: {case[0]}" for slot, case in enumerate(CASES)]
    lines += [input_source(pin) for pin in range(8)]

    lines += ["", "* CLOCK, RESET AND START", "vclk clk 0 pulse(0 {vccd} 50n 2n 2n 48n 100n)",
              f"vrst rst_n 0 pwl(0 0 {RESET_US}u 0 {RESET_US + 0.002:.6g}u {{vccd}})"]
    start = ["0 0"]
    for slot in range(len(CASES)):
        begin = FIRST_US + SLOT_US * slot + 0.2
        start.append(f"{begin:.6g}u 0 {begin + 0.002:.6g}u {{vccd}} {begin + 0.1:.6g}u {{vccd}} {begin + 0.102:.6g}u 0")
    lines.append("vstart start 0 pwl(" + "\n+ ".join(start) + ")")

    settle_bits = " ".join("vccd" if SETTLE >> bit & 1 else "0" for bit in range(9, -1, -1))
    lines += [
        "",
        f"* LOGIC (SETTLE = {SETTLE} cycles of 100 ns)",
        f"abridge_ctl [clk rst_n start {settle_bits}]",
        "+ [d_clk d_rst_n d_start d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0] adc_vccd",
        "abridge_win [win7 win6 win5 win4 win3 win2 win1 win0 win_floor]",
        "+ [d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_wf] adc_vdd",
        "adecode [d_clk d_rst_n d_start d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0",
        "+ d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_wf]",
        "+ [d_oh7 d_oh6 d_oh5 d_oh4 d_oh3 d_oh2 d_oh1 d_oh0 d_i2 d_i1 d_i0 d_valid d_none d_multi]",
        "+ wta_decode_cosim",
        "abridge_out [d_oh7 d_oh6 d_oh5 d_oh4 d_oh3 d_oh2 d_oh1 d_oh0 d_i2 d_i1 d_i0 d_valid d_none d_multi]",
        "+ [one_hot7 one_hot6 one_hot5 one_hot4 one_hot3 one_hot2 one_hot1 one_hot0",
        "+ index2 index1 index0 valid none multi] dac_vccd",
        ".model adc_vccd adc_bridge in_low={vccd/2} in_high={vccd/2}",
        ".model adc_vdd adc_bridge in_low={vdd/2} in_high={vdd/2}",
        ".model dac_vccd dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=1n t_fall=1n",
        '.model wta_decode_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wta_decode.vvp"]',
    ]

    checks = [(FIRST_US - 0.5, code(0, 0, 0, 0, 0))]
    for slot, case in enumerate(CASES):
        checks.append((FIRST_US + SLOT_US * slot + 10.5, code(*case[2:])))
    mark = ["0 0"]
    for at, _ in checks:
        mark.append(f"{at - 0.01:.6g}u 0 {at:.6g}u 1 {at + 0.05:.6g}u 1 {at + 0.06:.6g}u 0")
    lines += [
        "",
        "* CHECK MARKS AND EXPECTED WORDS",
        "* expected = ONE_HOT + 256 INDEX + 2048 (VALID + 2 NONE + 4 MULTI), read at each rising mark",
        "vmark check 0 pwl(" + "\n+ ".join(mark) + ")",
        "vexpected expected 0 pwl(" + "\n+ ".join(staircase(checks)) + ")",
    ]

    stop = FIRST_US + SLOT_US * len(CASES)
    outputs = " ".join([f"one_hot{bit}" for bit in range(8)] + [f"index{bit}" for bit in range(3)])
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vccd) v(check) v(expected) " + " ".join(f"v({name})" for name in outputs.split())
        + " v(valid) v(none) v(multi)",
        f"tran 10n {stop:g}u 0 50n",
        f"let checks = time * 0 + {len(checks)}",
        f"wrdata function.txt vccd check expected checks {outputs} valid none multi",
        ".endc",
        ".end",
    ]
    with open("function.sp", "w") as handle:
        handle.write("\n".join(lines) + "\n")


def staircase(checks):
    # each expected word holds from just after the previous mark until just after its own
    points = [f"0 {checks[0][1]}"]
    for (at, value), (_, following) in zip(checks, checks[1:]):
        points.append(f"{at + 0.1:.6g}u {value} {at + 0.11:.6g}u {following}")
    return points


if __name__ == "__main__":
    main()
