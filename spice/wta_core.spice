* The floor cell's z is the port IFLOOR, fed by the bias tree: sourced the floor current in WTA, sunk
* the ceiling current in LTA.
.subckt wta_core IIN0 IIN1 IIN2 IIN3 IIN4 IIN5 IIN6 IIN7 Z0 Z1 Z2 Z3 Z4 Z5 Z6 Z7
+ X Y VMCG VBN VBP VCASN IFLOOR VPARK VSNK LTAH WTAH VDD VSS

* INPUT MIRRORS
XMIR0 IIN0 Z0 VCASN LTAH WTAH VDD VSS input_mirror
XMIR1 IIN1 Z1 VCASN LTAH WTAH VDD VSS input_mirror
XMIR2 IIN2 Z2 VCASN LTAH WTAH VDD VSS input_mirror
XMIR3 IIN3 Z3 VCASN LTAH WTAH VDD VSS input_mirror
XMIR4 IIN4 Z4 VCASN LTAH WTAH VDD VSS input_mirror
XMIR5 IIN5 Z5 VCASN LTAH WTAH VDD VSS input_mirror
XMIR6 IIN6 Z6 VCASN LTAH WTAH VDD VSS input_mirror
XMIR7 IIN7 Z7 VCASN LTAH WTAH VDD VSS input_mirror

* CELLS
XCELL0 Z0 Z0 X Y VMCG VBN VBP VPARK VSNK LTAH WTAH VDD VSS wta_cell
XCELL1 Z1 Z1 X Y VMCG VBN VBP VPARK VSNK LTAH WTAH VDD VSS wta_cell
XCELL2 Z2 Z2 X Y VMCG VBN VBP VPARK VSNK LTAH WTAH VDD VSS wta_cell
XCELL3 Z3 Z3 X Y VMCG VBN VBP VPARK VSNK LTAH WTAH VDD VSS wta_cell
XCELL4 Z4 Z4 X Y VMCG VBN VBP VPARK VSNK LTAH WTAH VDD VSS wta_cell
XCELL5 Z5 Z5 X Y VMCG VBN VBP VPARK VSNK LTAH WTAH VDD VSS wta_cell
XCELL6 Z6 Z6 X Y VMCG VBN VBP VPARK VSNK LTAH WTAH VDD VSS wta_cell
XCELL7 Z7 Z7 X Y VMCG VBN VBP VPARK VSNK LTAH WTAH VDD VSS wta_cell
XCELL8 IFLOOR IFLOOR X Y VMCG VBN VBP VPARK VSNK LTAH WTAH VDD VSS wta_cell

.ends
