# Input cascode in triode at 20 uA and 1.5 V

The resolve bench prints the input pin and the VDS of MN0 with one input at 20 uA. In the full sign-off run of 2026-12-24 (schematic) the pin sits at 0.205 V at ss_cold, but MN0 keeps only 50 mV, because MP1 needs 1.244 V of VSG there and leaves its diode node at 0.256 V. MN0 is then in triode, so the pin no longer sees a fixed voltage at the top of the input range. At tt and ff_hot MN0 keeps 0.41 and 0.71 V.

The bias tree sets VCASN about 0.22 V above an MN0 replica's VGS. Lowering that step to about 0.17 V would give MN0 its 0.1 V with the pin near 0.155 V, which is close to the 0.15 V the pin must keep. This is left for the corner work, where the pin and MN0 are to be held together at the crossings of the ranges.
