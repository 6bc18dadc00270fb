* ============================================================================
* cells/olive_ebufn_x2.cdl  Tri-state buffer with split output, drive 2
* ============================================================================
.SUBCKT olive_ebufn_x2 A TE_B Z VDD VSS VNW VPW
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B VNW:B VPW:B
* Enable
MN0 en TE_B VSS VPW sg13_lv_nmos w=0.39u l=0.13u
MP0 en TE_B VDD VNW sg13_lv_pmos w=0.52u l=0.13u

* NAND of A and en to the PMOS legs
MN1 pg A n1 VPW sg13_lv_nmos w=0.27u l=0.13u
MN2 n1 en VSS VPW sg13_lv_nmos w=0.39u l=0.13u
MP1 pg A VDD VNW sg13_lv_pmos w=0.36u l=0.13u
MP2 pg en VDD VNW sg13_lv_pmos w=0.52u l=0.13u

* Leg 2 PMOS gate, on through MN3 and off through MP3
* MP3 and MN6 are switched from leg 1's gates through small inverters rather
* than from A, and the NAND and NOR devices on A are 0.7 of the first
* schematic's, so A carries 1.26 um of gate. This keeps the input and
* pre-driver current below the single-leg driver's, which sets the lead bounce.
MN3 pg2 VDD pg VPW sg13_lv_nmos w=0.15u l=0.13u
MN10 pgb pg VSS VPW sg13_lv_nmos w=0.25u l=0.13u
MP10 pgb pg VDD VNW sg13_lv_pmos w=0.30u l=0.13u
MP3 pg2 pgb VDD VNW sg13_lv_pmos w=0.30u l=0.13u

* NOR of A and TE_B to the NMOS legs
MN4 ng A VSS VPW sg13_lv_nmos w=0.27u l=0.13u
MN5 ng TE_B VSS VPW sg13_lv_nmos w=0.39u l=0.13u
MP5 ng A p1 VNW sg13_lv_pmos w=0.36u l=0.13u
MP6 p1 TE_B VDD VNW sg13_lv_pmos w=0.52u l=0.13u

* Leg 2 NMOS gate, on through MP7 and off through MN6
MP7 ng2 VSS ng VNW sg13_lv_pmos w=0.15u l=0.13u
MN11 ngb ng VSS VPW sg13_lv_nmos w=0.30u l=0.13u
MP11 ngb ng VDD VNW sg13_lv_pmos w=0.20u l=0.13u
MN6 ng2 ngb VSS VPW sg13_lv_nmos w=0.20u l=0.13u

* Output legs
MN8 Z ng VSS VPW sg13_lv_nmos w=0.39u l=0.13u
MN9 Z ng2 VSS VPW sg13_lv_nmos w=0.39u l=0.13u
MP8 Z pg VDD VNW sg13_lv_pmos w=0.52u l=0.13u
MP9 Z pg2 VDD VNW sg13_lv_pmos w=0.52u l=0.13u
.ENDS
