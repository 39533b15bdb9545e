"""Supply drop along the core's straps in the placed macro, as a resistive line.

python3 layout/strap_drop.py prints, for each mode and level, the largest difference of the
supply between the sources of two input cells' M1 (VSS, winner-take-all) or M1P (VDD,
loser-take-all), with the macro fed at both sides and from its left side only.
"""
import numpy as np

SHEET = {"met1": 0.125, "met2": 0.125, "met4": 0.047, "met5": 0.0285}   # ohm per square, typical
PITCH = 60.0
STEP = 1.0          # um of strap per node

# Core straps: met1 and met2 in parallel, heights in um
STRAP_HEIGHT = {"VSS": 10.0, "VDD": 13.0}

# From the core's left end over met1 to its spine, and along the spine (met4, 4 um) to its pins at
# the top and bottom edges, in parallel
GAP = {"VSS": 15.0 / 10.0 * SHEET["met1"], "VDD": 9.0 / 16.5 * SHEET["met1"]}


def spine(up, down):
    return 1 / (1 / (up / 4.0 * SHEET["met4"]) + 1 / (down / 4.0 * SHEET["met4"]))


SPINE = {"VSS": spine(82.0, 15.0), "VDD": spine(38.0, 52.0)}

# met5 straps over the core from the spine to the right end
MET5 = {"VSS": 615.0 / (9.6 + 4.4) * SHEET["met5"], "VDD": 609.0 / 16.0 * SHEET["met5"]}

# Where each cell's current enters the strap, um into its tile: M1's source and the comparator's
# tail on VSS, M1P's sources on VDD
M1_AT, COMPARATOR_AT, M1P_AT = 12.0, 30.0, 45.0
TAIL = 1.8e-6
COMPARATOR = 2.0e-6
CELL_SINK = 1.0e-6


def solve(net, loads, both_sides):
    """Node voltages (drop from the pin) along the strap for currents drawn at loads {x: amps}."""
    count = int(600.0 / STEP) + 1
    per_node = STEP / STRAP_HEIGHT[net] / 2 * SHEET["met1"]
    size = count + 1                    # the last node is the spine's end of the met5 strap's left end
    conductance = np.zeros((size, size))
    current = np.zeros(size)

    def link(a, b, resistance):
        g = 1.0 / resistance
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g

    def ground(a, resistance):
        conductance[a, a] += 1.0 / resistance

    for node in range(count - 1):
        link(node, node + 1, per_node)
    spine_node = count
    link(0, spine_node, GAP[net])
    ground(spine_node, SPINE[net])
    link(count - 1, spine_node, MET5[net])
    if both_sides:
        ground(count - 1, 1e-3)
    for x, amps in loads.items():
        current[int(round(x / STEP))] -= amps
    return -np.linalg.solve(conductance, current)


def worst_pair(drop, positions):
    values = [drop[int(round(x / STEP))] for x in positions]
    return max(values) - min(values)


def main():
    rows = []
    for level in (10e-6, 20e-6):
        loads = {}
        for cell in range(9):
            tile = (cell + 1) * PITCH
            loads[tile + M1_AT] = loads.get(tile + M1_AT, 0) + (level if cell < 8 else 1e-6) + TAIL
            loads[tile + COMPARATOR_AT] = loads.get(tile + COMPARATOR_AT, 0) + COMPARATOR
        inputs = [(cell + 1) * PITCH + M1_AT for cell in range(8)]
        rows.append(("WTA", "VSS at M1", f"all inputs at {level * 1e6:.0f} uA",
                     [worst_pair(solve("VSS", loads, both), inputs) for both in (True, False)]))
    for common in (11e-6, 21e-6, 25e-6):
        loads = {(cell + 1) * PITCH + M1P_AT: common for cell in range(9)}
        inputs = [(cell + 1) * PITCH + M1P_AT for cell in range(8)]
        rows.append(("LTA", "VDD at M1P", f"common current {common * 1e6:.0f} uA",
                     [worst_pair(solve("VDD", loads, both), inputs) for both in (True, False)]))
    print("| Mode | Supply | Case | Both sides fed | Left side only |")
    print("|---|---|---|---|---|")
    for mode, supply, case, (both, left) in rows:
        print(f"| {mode} | {supply} | {case} | {both * 1e6:.0f} uV | {left * 1e6:.0f} uV |")


if __name__ == "__main__":
    main()
