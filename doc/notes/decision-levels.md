# Headroom read at the end of the decision run was not settled

The decision bench first printed x, the winner's z and the VSD of MP2 at the end of its 22 us record. At ss_cold that gave x at 0.5 V and 0.16 V across MP2. After the step the new winner's z runs up to 1.4 V with MP2 in triode, and it settles only as the old leaders' Cc discharge through the summed IbCG, which takes 13 to 20 us (development runs, schematic).

Fix: the headroom levels are printed by the resolve bench from the operating point of cell 7 leading by 1%, which is a settled lone winner.
