* ============================================================================
* cells/olive_fill_x1.cdl  One-site filler
* ============================================================================
.SUBCKT olive_fill_x1 VDD VSS VNW VPW
*.PININFO VDD:B VSS:B VNW:B VPW:B
.ENDS
