# Input cascode in triode at 20 uA and 1.5 V

The resolve bench prints the input pin and the VDS of MN0 with one input at 20 uA. With the mirror PMOS at W/L 120/4, the pin sat at 0.205 V at ss_cold but MN0 kept only 50 mV, because MP1 needed 1.244 V of VSG and left its diode node at 0.256 V. MN0 was in triode, so the pin no longer saw a fixed voltage at the top of the input range.

Lowering the VCASN step cannot fix it. The pin at 20 uA falls to 0.17 V at ff, 1.5 V, -20 C with low resistors, so a step 50 mV lower would take the pin under 0.15 V there. The diode node has to rise instead, which means less VSG for MP1 at the same gate area.

| MP1, MP2 W/L | pin at 20 uA | MN0 VDS at 20 uA | 1% margin |
|---|---|---|---|
| 120/4 | 0.205 V | 0.051 V | 128 mV |
| 170/2.83 | 0.220 V | 0.085 V | 116 mV |
| 200/2.4 | 0.223 V | 0.104 V | 99 mV |
| 240/2 | 0.224 V | 0.125 V | 79 mV |

All four keep 480 um2 of gate (resolve bench at ss_cold, development runs of the schematic). We use 240/2. The shorter channel lowers R_z through MP2, so the winner and the nearest loser of a 1% lead now sit at least 79 mV from VTH in place of 128 mV. The offset bench gives 1.05% sigma over 40 samples at tt (schematic, 0.94% with 120/4), and the loop keeps 91 and 71 degrees at 2 uA at ss_cold and ff_hot.

At the crossings of the ranges MN0 keeps 0.19 V or more and the pin stays at 0.159 V or more at 20 uA (ss, 1.5 V, -20 C with low resistors and capacitors). The crossing runs are listed in the corner note.
