# Logic flow

wta_decode goes from its RTL to a routed GDS through the stock ORFS flow on sky130hd with sky130_fd_sc_hd. One script, flow/run.sh, empties build/flow, runs the flow there on two threads and prints the three figures of the flow bench. `make flow` runs the same bench through `signoff sim signoff/wta.toml flow`, so the figures are read exactly as in sign-off. Only FLOW_HOME (the ORFS flow folder, /opt/orfs/flow here) and PDK_ROOT must be set.

| File | Contents |
|---|---|
| flow/config.mk | ORFS design configuration |
| flow/wta_decode.sdc | clock, derate, port budgets and the synchroniser exceptions |
| flow/tie_padding.tcl | placement padding around tie cells, sourced before each legalisation |
| flow/corner_slack.tcl | worst setup and hold slack of each library corner, written as metrics after the final report |
| flow/figures.py | reads the figures from the flow's metrics and the router's violation list |
| flow/library_corners.tcl | worst slack of the routed block at the four extreme libraries, for the corner choice below |

## Configuration

| Variable | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog (casts, `int` loops), read by the slang front end built into Yosys |
| CORE_UTILIZATION | 30 | a 6,392 um2 die for 2,465 um2 of cells, with room for port and hold buffers |
| PLACE_DENSITY | 0.55 | |
| CORNERS | slow fast | the stock flow repairs one corner unless both are named |
| SLOW_LIB_FILES | ss_n40C_1v60 | slowest library at the lowest logic supply |
| FAST_LIB_FILES | ff_n40C_1v95 | fastest flops at the highest logic supply, the worst for hold |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair aims 0.1 ns above zero, because the routed slack ends a few picoseconds below the repaired estimate |

Synthesis maps to the typical library, which is the platform's default. The Liberty files are the kit's own, from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib.

A conb_1 beside some cells breaks the kit's npc.2 rule, so tie_padding.tcl keeps one free site on each side of every tie cell. The placer holds padding only for its own session, and the hook is set for detailed placement, clock tree synthesis and global routing, the three steps that legalise. The one tie cell (the constant into the first reset flop) ends up between filler cells.

## Constraints

| Constraint | Value | Reason |
|---|---|---|
| CLK period | 20 ns | 50 MHz logic clock |
| clock uncertainty | 0.2 ns setup, 0.05 ns hold | margin for clock jitter |
| timing derate | 0.95 early, 1.05 late | the 5% derate of the specification, on cells and wires, data and clock |
| driving cell | sky130_fd_sc_hd__buf_2 on every input | the host is assumed to drive each pin from a standard cell |
| output load | 20 fF | the host is assumed to load each pin with a few gates and a short wire |
| START, SETTLE input delay | 6 ns max, 1 ns min | host register and wire, 30% of the period |
| output delay | 6 ns max, 0 ns min | host wire and setup, 30% of the period |
| WIN, WIN_FLOOR, RST_N | max delay 10 ns from the port, no clock latency, no hold | asynchronous inputs into two-flop synchronisers |

The comparator word and RST_N can switch at any time. Their first flops belong to the two-flop synchronisers, so a setup or hold check against CLK means nothing on these paths. We bound only the wire and buffer delay from each port to its first flop, to half a period, so that a change of the word reaches all nine first flops within half a period. The hold and removal checks from these ports are false paths. The release of the synchronised reset (reset_pipe[1]) into every other flop is timed normally, as recovery and removal.

## Library corners

The specification's range is -20 to 85 C with vccd from 1.6 to 1.95 V. The kit has no library at -20 C or 85 C, so each corner takes the extreme library beyond the range that gives the smaller slack. At 1.6 V the cells are slower cold than hot, and at 1.95 V the flops are faster cold, so both corners use the -40 C libraries. We checked the choice on the routed block with `openroad -no_init -exit flow/library_corners.tcl` from the project's root, which reads the final database, its SDC and its extracted parasitics.

| Library | Worst setup slack | Worst hold slack |
|---|---|---|
| ss_100C_1v60 | 9.377 ns | 0.341 ns |
| ss_n40C_1v60 | 9.263 ns | 0.276 ns |
| ff_100C_1v95 | 9.811 ns | 0.115 ns |
| ff_n40C_1v95 | 9.806 ns | 0.096 ns |

These agree with the flow's own corner slacks within 3 ps.

## Results

`signoff sim signoff/wta.toml flow` on two threads gave these figures:

| Figure | Value | Row | Limit |
|---|---|---|---|
| flow.setup_slack_ns (slow) | 9.2652 | logic_setup_slack | at least 0 |
| flow.hold_slack_ns (fast) | 0.0946 | logic_hold_slack | at least 0 |
| flow.route_violations | 0 | logic_routed | at most 0 |

These runs preceded the extra MULTI term (a cell high together with the floor cell). With it, the sign-off run in `.ci/run` on a fresh clone of commit 93bfe36 gave 9.236 ns, 0.1514 ns and 0 violations, and with the clear count and its output CLEAR added, that of commit 2dca9b8 gave 9.2767 ns, 0.1418 ns and 0 violations. Three runs of the earlier logic with this configuration gave the same figures in 82 to 93 s of wall time (`make flow` took 82 s). The flow's own steps take 62 s of that, 26 s in detailed routing and 15 s in global routing. The block has 283 instances besides the fillers (45 flops and 75 tap cells among them), 2,465 um2 of cell area on a 6,392 um2 die. The router left no antenna violation after four iterations, and report_clock_min_period gives 9.11 ns.

| Check | Worst path | Corner | Slack |
|---|---|---|---|
| setup, path delay | WIN[5] to win_meta[5], under the 10 ns bound | slow | 9.27 ns |
| setup, CLK | START to MULTI | slow | 10.89 ns |
| recovery | reset_pipe[1] to count[1] | slow | 17.73 ns |
| removal | reset_pipe[1] to count[9] | fast | 0.09 ns |
| hold, CLK | win_meta[4] to win_sync[4] | fast | 0.14 ns |

Every port buffer that the flow inserts is clkdlybuf4s15_1. This costs setup slack that the block has in plenty, and its delay helps the hold of START and SETTLE, whose minimum input delay is 1 ns.

## Problems met

- The router writes each entry of its violation list on an indented line ("  violation type: Short"). The first figures script counted only lines that began with the entry, so any violation would have failed as a disagreement with the router's metrics instead of as a count. The script now strips each line, and tests/test_flow_figures.py holds a list of indented entries.
- The first runs used ff_100C_1v95 as the fast library and gave 0.0975 ns of hold slack. The same routed block gave 0.0750 ns at ff_n40C_1v95, so the fast corner had been the milder of the two. With ff_n40C_1v95 the flow added two hold buffers after clock tree synthesis, and the routed hold slack is 0.0946 ns at that library.

## Not checked here

The logic has no configuration of kind block, so signoff runs no DRC, LVS or timing of its own on this GDS. route_violations is the router's count, and the slacks are OpenSTA's in the flow.
