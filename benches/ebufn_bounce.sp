Olive EBUFN X2 ground and supply bounce against a single-leg driver
* ============================================================================
* benches/ebufn_bounce.sp  Ground and supply bounce of EBUFN X2
* ============================================================================

* ----------------------------------------------------------------------------
* Single-leg reference
* ----------------------------------------------------------------------------
* The pre-driver of olive_ebufn_x2, with each pair of output legs merged into
* one device and no leg-2 gate circuit, so both legs switch at once.
.subckt ebufn_single_leg A TE_B Z VDD VSS VNW VPW
* Enable
XMN0 en  TE_B VSS VPW sg13_lv_nmos w=0.39u l=0.13u
XMP0 en  TE_B VDD VNW sg13_lv_pmos w=0.52u l=0.13u

* NAND to the PMOS leg
XMN1 pg  A    n1  VPW sg13_lv_nmos w=0.39u l=0.13u
XMN2 n1  en   VSS VPW sg13_lv_nmos w=0.39u l=0.13u
XMP1 pg  A    VDD VNW sg13_lv_pmos w=0.52u l=0.13u
XMP2 pg  en   VDD VNW sg13_lv_pmos w=0.52u l=0.13u

* NOR to the NMOS leg
XMN4 ng  A    VSS VPW sg13_lv_nmos w=0.39u l=0.13u
XMN5 ng  TE_B VSS VPW sg13_lv_nmos w=0.39u l=0.13u
XMP5 ng  A    p1  VNW sg13_lv_pmos w=0.52u l=0.13u
XMP6 p1  TE_B VDD VNW sg13_lv_pmos w=0.52u l=0.13u

* Output leg
XMN8 Z   ng   VSS VPW sg13_lv_nmos w=0.78u l=0.13u
XMP8 Z   pg   VDD VNW sg13_lv_pmos w=1.04u l=0.13u
.ends

* ----------------------------------------------------------------------------
* Olive driver
* ----------------------------------------------------------------------------
* A rises at 1 ns and falls at 201.05 ns, with 50 ps ramps (0 to 100 %).
Vsupply_olive supply_olive 0            {vdd}
Lvdd_olive    supply_olive vdd_olive    1n
Lvss_olive    vss_olive    0            1n
Vvpw_olive    vpw_olive    0            {vpw}
Vvnw_olive    vnw_olive    0            {vnw}
Vteb_olive    teb_olive    0            0
Va_olive      a_olive      0            PULSE(0 {vdd} 1n 50p 50p 200n 400n)
Xolive        a_olive teb_olive z_olive vdd_olive vss_olive vnw_olive vpw_olive olive_ebufn_x2
Cload_olive   z_olive      0            10p

* ----------------------------------------------------------------------------
* Reference driver
* ----------------------------------------------------------------------------
Vsupply_ref   supply_ref   0            {vdd}
Lvdd_ref      supply_ref   vdd_ref      1n
Lvss_ref      vss_ref      0            1n
Vvpw_ref      vpw_ref      0            {vpw}
Vvnw_ref      vnw_ref      0            {vnw}
Vteb_ref      teb_ref      0            0
Va_ref        a_ref        0            PULSE(0 {vdd} 1n 50p 50p 200n 400n)
Xref          a_ref teb_ref z_ref vdd_ref vss_ref vnw_ref vpw_ref ebufn_single_leg
Cload_ref     z_ref        0            10p

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
.tran 1p 400n 0 10p

* Supply droop on the rising Z
.meas tran vdd_low_olive  MIN v(vdd_olive) FROM=1n   TO=201n
.meas tran vdd_low_ref    MIN v(vdd_ref)   FROM=1n   TO=201n

* Ground bounce on the falling Z
.meas tran vss_high_olive MAX v(vss_olive) FROM=201n TO=400n
.meas tran vss_high_ref   MAX v(vss_ref)   FROM=201n TO=400n

* Delays at 50 %
.meas tran rise_olive TRIG v(a_olive) VAL='vdd/2' RISE=1 TARG v(z_olive) VAL='vdd/2' RISE=1
.meas tran fall_olive TRIG v(a_olive) VAL='vdd/2' FALL=1 TARG v(z_olive) VAL='vdd/2' FALL=1
.meas tran rise_ref   TRIG v(a_ref)   VAL='vdd/2' RISE=1 TARG v(z_ref)   VAL='vdd/2' RISE=1
.meas tran fall_ref   TRIG v(a_ref)   VAL='vdd/2' FALL=1 TARG v(z_ref)   VAL='vdd/2' FALL=1

* Figures
.meas tran vss_bounce_olive_mv param='1000*vss_high_olive'
.meas tran vss_bounce_ref_mv   param='1000*vss_high_ref'
.meas tran vdd_droop_olive_mv  param='1000*(vdd-vdd_low_olive)'
.meas tran vdd_droop_ref_mv    param='1000*(vdd-vdd_low_ref)'
.meas tran delay_rise_olive_ns param='1e9*rise_olive'
.meas tran delay_fall_olive_ns param='1e9*fall_olive'
.meas tran delay_rise_ref_ns   param='1e9*rise_ref'
.meas tran delay_fall_ref_ns   param='1e9*fall_ref'
.meas tran vss_ratio           param='vss_high_olive/vss_high_ref'
.meas tran vdd_ratio           param='(vdd-vdd_low_olive)/(vdd-vdd_low_ref)'
.meas tran delay_rise_ratio    param='rise_olive/rise_ref'
.meas tran delay_fall_ratio    param='fall_olive/fall_ref'

.end
