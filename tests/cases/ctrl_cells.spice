* tiny cell library for the ctrl_to_spice known-answer tests
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_nand2_1 Y A B
+ VDD VSS
MN0 Y A n1 VSS nmos_model w=0.74u l=0.13u
MN1 n1 B VSS VSS nmos_model w=0.74u l=0.13u
MP0 Y A VDD VDD pmos_model w=1.12u l=0.13u
MP1 Y B VDD VDD pmos_model w=1.12u l=0.13u
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 n1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP0 n1 A VDD VDD sg13_lv_pmos
+ w=0.84u l=0.13u
XN1 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 X n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XI0 clkn CLK VDD VSS sg13g2_inv_1
XI1 Q qn VDD VSS sg13g2_inv_1
XN0 qn D RESET_B VSS sg13_lv_nmos w=0.42u l=0.13u
XP0 qn clkn VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XR0 qn VSS rsil w=0.5u l=1u
.ends
