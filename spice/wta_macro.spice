.subckt wta_macro IIN0 IIN1 IIN2 IIN3 IIN4 IIN5 IIN6 IIN7 IBIAS MODE CLEAR
+ WIN0 WIN1 WIN2 WIN3 WIN4 WIN5 WIN6 WIN7 WIN_FLOOR VDD VSS

* CORE
xcore IIN0 IIN1 IIN2 IIN3 IIN4 IIN5 IIN6 IIN7
+ Z0 Z1 Z2 Z3 Z4 Z5 Z6 Z7 X Y VMCG VBN VBP VCASN Z8 VPARK VSNK LTAH WTAH VDD VSS wta_core

* BIAS AND REPLICAS
xbias IBIAS VBN VBP VCASN Z8 VSNK LTAH WTAH VDD VSS bias_tree
xreplica VMCG VTH VPARK VBN VBP VDD VSS replica_stack

* MODE BUFFER
* MODE high selects the loser-take-all mode.
xmode MODE LTAH WTAH CLEAR CLRL VDD VSS mode_buffer

* Y BOOST AND CLEAR
* CLEAR high lifts y to VDD, so every z falls together.
xboost X Y VMCG VBN WTAH CLRL VDD VSS y_boost

* COMPARATORS
xcmp0 Z0 VTH VBN WIN0 VDD VSS comparator
xcmp1 Z1 VTH VBN WIN1 VDD VSS comparator
xcmp2 Z2 VTH VBN WIN2 VDD VSS comparator
xcmp3 Z3 VTH VBN WIN3 VDD VSS comparator
xcmp4 Z4 VTH VBN WIN4 VDD VSS comparator
xcmp5 Z5 VTH VBN WIN5 VDD VSS comparator
xcmp6 Z6 VTH VBN WIN6 VDD VSS comparator
xcmp7 Z7 VTH VBN WIN7 VDD VSS comparator
xcmp8 Z8 VTH VBN WIN_FLOOR VDD VSS comparator

.ends wta_macro
