* a netlist that holds no MAJ3_X1, for a test that must refuse it
.subckt INV_X9 A Y VDD VSS
M0 Y A VSS VSS sg13_lv_nmos w=550n l=130n
M1 Y A VDD VDD sg13_lv_pmos w=840n l=130n
.ends
