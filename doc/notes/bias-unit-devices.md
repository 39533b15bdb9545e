# Bias ratios from unit devices

These were found in one-device development runs (schematic) at tt, ss_cold and ff_hot.

- A W=0.42 pfet carries 3.4 to 4.5 times more current per um than wider ones at the same gate voltage, so a single wide diode set IbCG wrongly. The VBP diode is built from 32 units equal to the cell's IbCG source (W/L 0.42/8), and IbCG is set by the width of the sink M5 alone.
- At L=2 the nfet current per um differs by 13 to 20% between W=4 and W=8, so the reference is built only from W/L 8/2 units equal to the tails, with the 5 uA at IBIAS split 2 + 2 + 1 by a stacked pair.
- A plain diode reference held its drain near 0.6 V while the tails sit at 0.2 V, which left the tails 7% low. R1 in the reference drain brings the reference to the tails' drain voltage.
