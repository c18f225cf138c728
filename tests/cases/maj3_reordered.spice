* MAJ3_X1 with its ports in another order and a continuation line, as an extractor may write it
.subckt MAJ3_X1 VDD VSS Y
+ C B A
MP0 PX A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
MP1 VDD B PX VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
MP2 PX C YN VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
MP3 YN B PW VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
MP4 PW A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
MN0 NX A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
MN1 VSS B NX VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
MN2 NX C YN VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
MN3 YN B NW VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
MN4 NW A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XMP5 Y YN VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1 m=1
Cw0 Y VSS 0.5f
MN5 Y YN VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
