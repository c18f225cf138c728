* MAJ3_X1 with an output port missing, for a test that must refuse it
.subckt MAJ3_X1 A B C VDD VSS
M0 YN A VSS VSS sg13_lv_nmos w=550n l=130n
.ends
