Olive EBUFN X2 output drive against sg13g2_ebufn_2
* ============================================================================
* benches/ebufn_drive.sp  Output drive of EBUFN X2 and the kit's EBUFN 2
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vvdd  vdd 0 {vdd}
Vvpw  vpw 0 {vpw}
Vvnw  vnw 0 {vnw}
Vlow  low 0 0

* ----------------------------------------------------------------------------
* NMOS drive, A low and Z held at VDD
* ----------------------------------------------------------------------------
Xolive_nmos low low zn_olive vdd 0 vnw vpw olive_ebufn_x2
Vzn_olive   zn_olive 0 {vdd}
Xkit_nmos   zn_kit low low vdd 0 sg13g2_ebufn_2
Vzn_kit     zn_kit   0 {vdd}

* ----------------------------------------------------------------------------
* PMOS drive, A high and Z held at 0
* ----------------------------------------------------------------------------
Xolive_pmos vdd low zp_olive vdd 0 vnw vpw olive_ebufn_x2
Vzp_olive   zp_olive 0 0
Xkit_pmos   zp_kit vdd low vdd 0 sg13g2_ebufn_2
Vzp_kit     zp_kit   0 0

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
.control
op
let nmos_olive_ua = -1e6*i(vzn_olive)
let nmos_kit_ua   = -1e6*i(vzn_kit)
let pmos_olive_ua =  1e6*i(vzp_olive)
let pmos_kit_ua   =  1e6*i(vzp_kit)
let nmos_ratio    = nmos_olive_ua/nmos_kit_ua
let pmos_ratio    = pmos_olive_ua/pmos_kit_ua
print nmos_olive_ua nmos_kit_ua pmos_olive_ua pmos_kit_ua nmos_ratio pmos_ratio
.endc

.end
