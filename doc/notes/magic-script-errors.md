# Magic exits with 0 after a script error

Magic run with `-dnull -noconsole` on a layout script prints `Error parsing` when a Tcl command in the script fails, then reads the end of its input and exits with 0. The layout rule tested only that a GDS existed, so a script that stopped half way passed with the GDS of an earlier run. This was seen with a planted `error` in layout/replica_stack.tcl, whose met2 checks stop the script on purpose.

Fix: the rule removes the old GDS before Magic runs and fails when the log holds `Error parsing`. A planted error now stops `make layout` with exit 2.
