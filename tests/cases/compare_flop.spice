* two cells as signoff extract writes them, with parasitic capacitors
.subckt FLOP_X1 D CLK Q VDD VSS
X0 n1 CLK VDD VDD sg13_lv_pmos ad=0.14p pd=1.5u as=0.14p ps=1.5u w=0.42u l=0.13u pre_layout=0
X1 n1 CLK VSS VSS sg13_lv_nmos ad=0.14p pd=1.5u as=0.14p ps=1.5u w=0.42u l=0.13u pre_layout=0
M2 Q D n1 VDD sg13_lv_pmos w=0.42u l=0.13u
+ ad=0.14p pd=1.5u
X3 Q D VSS VSS sg13_lv_nmos ad=0.14p pd=1.5u as=0.14p ps=1.5u w=0.42u l=0.13u pre_layout=0
Cw0 CLK VDD 7.1e-17
Cw1 Q VSS 1.7e-16
.ends
.subckt EMPTY_X1 A VDD VSS
Cw0 A VSS 1e-16
.ends
