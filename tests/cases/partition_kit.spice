* partition_kit.spice: made-up cells on the kit's names and pin orders
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 n A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN1 X n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 X n VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
XN0 Y A m VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 m B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_and2_1 X A B VDD VSS
XN0 n A m VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 m B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 n A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 n B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 X n VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP2 X n VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
XN0 n n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP0 L_HI n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q n VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=10
XP0 Q n VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=10
.ends
