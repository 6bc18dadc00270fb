* ============================================================================
* cells/olive_tap.cdl  Bias tap and isolation ring closure
* ============================================================================
.SUBCKT olive_tap VDD VSS VNW VPW
*.PININFO VDD:B VSS:B VNW:B VPW:B
.ENDS
