# Mirror and M1 area for the offset row

The planned 275 um2 mirror PMOS gave about 1.38% cell-to-cell sigma at ss_cold (40-sample development runs, schematic), because headroom at 1.5 V forces gm/I up to about 16.6. M1 at W/L 10/5 gave 1.23%.

Fix: MP1 and MP2 at W/L 120/4 (480 um2 each), which also gives lower VSG and more ro than 92/3 in the kit's L=4 model bin, and M1 at 7/7 (same area, gm/I 7.6 in place of 10.9), which also raises R_z and costs about 4 degrees of margin. The offset bench gives 0.94% sigma over 40 samples at tt in the full sign-off run of 2026-12-24 (schematic). The mirror PMOS now take about 7,700 um2 of the core.

The mirror PMOS later moved to W/L 240/2 at the same 480 um2 to give MN0 its headroom (see the note on the input cascode), and the offset bench then gave 1.05% sigma at tt.
