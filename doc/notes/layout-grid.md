# Layout grid

The first placement of the macro failed LVS on the mode buffer: one nfet's gate had lost its contact to the MODE line. After that run the mode buffer alone failed LVS too, although it had passed when its own script drew it.

Cause. Every layout script writes the kit's generated devices into `build/layout`. The mode buffer's session had moved to Magic's 5 nm grid part way through (`magscale 1 2` in its files), and the generator drew some contacts on half-grid coordinates. The macro's session started on the 10 nm grid, loaded those cells and, with `writeall`, wrote them back on that grid. Odd coordinates were rounded, the contact shrank under its minimum and the GDS lost its cut.

Fix.
- layout/procs.tcl sets `scalegrid 1 2` before anything is drawn, so every script works on the 5 nm grid from the start. The core's and the bias tree's GDS came out identical to those drawn before the change (compared layer by layer with KLayout).
- The macro's script saves only its own cell, so it never writes a block's cells.
