* ============================================================================
* cells/olive_nand2_x1.cdl  Two-input NAND, drive 1
* ============================================================================
.SUBCKT olive_nand2_x1 A B Y VDD VSS VNW VPW
*.PININFO A:I B:I Y:O VDD:B VSS:B VNW:B VPW:B
MN0 Y A n1 VPW sg13_lv_nmos w=0.74u l=0.13u
MN1 n1 B VSS VPW sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VNW sg13_lv_pmos w=1.12u l=0.13u
MP1 Y B VDD VNW sg13_lv_pmos w=1.12u l=0.13u
.ENDS
