Olive EBUFN X2 output di/dt and lead bounce against a single-leg driver
* ============================================================================
* benches/ebufn_bounce.sp  Output di/dt and lead bounce of EBUFN X2
* ============================================================================

* ----------------------------------------------------------------------------
* Single-leg reference
* ----------------------------------------------------------------------------
* The NAND and NOR pre-driver of the first EBUFN X2 schematic with each pair
* of output legs merged into one device. It is fixed and does not follow the
* split cell.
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
* The ramp rises at 1 ns (A falls, Z falls) and falls at 151.05 ns (Z rises).
* It and TE_B are referenced to the driver's VSS node, so the lead bounce
* does not reach A as an input edge.
Vsupply_olive supply_olive 0            {vdd}
Lvdd_olive    supply_olive vdd_olive    1n
Lvss_olive    vss_olive    0            1n
Cdec_olive    vdd_olive    vss_olive    1p
Vvpw_olive    vpw_olive    0            {vpw}
Vvnw_olive    vnw_olive    0            {vnw}
Vteb_olive    teb_olive    vss_olive    0
Vin_olive     in_olive     vss_olive    PULSE(0 {vdd} 1n 50p 50p 150n 400n)
Xinv_olive    in_olive a_olive vdd_olive vss_olive vnw_olive vpw_olive olive_inv_x1
Xolive        a_olive teb_olive z_olive vdd_olive vss_olive vnw_olive vpw_olive olive_ebufn_x2
Vsense_olive  z_olive      zl_olive     0
Cload_olive   zl_olive     0            10p

* ----------------------------------------------------------------------------
* Reference driver
* ----------------------------------------------------------------------------
Vsupply_ref   supply_ref   0            {vdd}
Lvdd_ref      supply_ref   vdd_ref      1n
Lvss_ref      vss_ref      0            1n
Cdec_ref      vdd_ref      vss_ref      1p
Vvpw_ref      vpw_ref      0            {vpw}
Vvnw_ref      vnw_ref      0            {vnw}
Vteb_ref      teb_ref      vss_ref      0
Vin_ref       in_ref       vss_ref      PULSE(0 {vdd} 1n 50p 50p 150n 400n)
Xinv_ref      in_ref a_ref vdd_ref vss_ref vnw_ref vpw_ref olive_inv_x1
Xref          a_ref teb_ref z_ref vdd_ref vss_ref vnw_ref vpw_ref ebufn_single_leg
Vsense_ref    z_ref        zl_ref       0
Cload_ref     zl_ref       0            10p

* ----------------------------------------------------------------------------
* Transient and figures
* ----------------------------------------------------------------------------
* The transient and its measures run here and not from .tran and .meas cards,
* because ngspice in batch mode would run a .tran card a second time after
* this block.
.control
tran 1p 300n 0 1p
let supply = v(supply_olive)[0]
let half   = supply / 2

* Lead bounce, VSS on the falling Z and VDD on the rising Z
meas tran vss_high_olive MAX v(vss_olive) FROM=1n   TO=151n
meas tran vss_high_ref   MAX v(vss_ref)   FROM=1n   TO=151n
meas tran vdd_low_olive  MIN v(vdd_olive) FROM=151n TO=300n
meas tran vdd_low_ref    MIN v(vdd_ref)   FROM=151n TO=300n

* A-to-Z delays at 50 %
meas tran fall_olive TRIG v(a_olive) VAL=$&half FALL=1 TARG v(z_olive) VAL=$&half FALL=1
meas tran rise_olive TRIG v(a_olive) VAL=$&half RISE=1 TARG v(z_olive) VAL=$&half RISE=1
meas tran fall_ref   TRIG v(a_ref)   VAL=$&half FALL=1 TARG v(z_ref)   VAL=$&half FALL=1
meas tran rise_ref   TRIG v(a_ref)   VAL=$&half RISE=1 TARG v(z_ref)   VAL=$&half RISE=1

let bounce_vss_olive_mv = 1000 * vss_high_olive
let bounce_vss_ref_mv   = 1000 * vss_high_ref
let bounce_vdd_olive_mv = 1000 * (supply - vdd_low_olive)
let bounce_vdd_ref_mv   = 1000 * (supply - vdd_low_ref)
let bounce_vss_ratio    = bounce_vss_olive_mv / bounce_vss_ref_mv
let bounce_vdd_ratio    = bounce_vdd_olive_mv / bounce_vdd_ref_mv
let delay_fall_olive_ns = 1e9 * fall_olive
let delay_rise_olive_ns = 1e9 * rise_olive
let delay_fall_ref_ns   = 1e9 * fall_ref
let delay_rise_ref_ns   = 1e9 * rise_ref
let delay_fall_ratio    = fall_olive / fall_ref
let delay_rise_ratio    = rise_olive / rise_ref
print bounce_vss_olive_mv bounce_vss_ref_mv bounce_vdd_olive_mv bounce_vdd_ref_mv
print bounce_vss_ratio bounce_vdd_ratio
print delay_fall_olive_ns delay_rise_olive_ns delay_fall_ref_ns delay_rise_ref_ns
print delay_fall_ratio delay_rise_ratio

* L times the largest change of the load current over 10 ps, on a 1 ps grid,
* in the falling window (VSS lead) and the rising window (VDD lead)
linearize i(vsense_olive) i(vsense_ref)
let points = length(time)
let lag    = 10
let late   = time[lag, points - 1]
let early  = time[0, points - 1 - lag]
let span   = late - early
let step_olive = (i(vsense_olive)[lag, points - 1] - i(vsense_olive)[0, points - 1 - lag]) / span
let step_ref   = (i(vsense_ref)[lag, points - 1] - i(vsense_ref)[0, points - 1 - lag]) / span
let falling = (early ge 1n) * (late le 151n)
let rising  = (early ge 151n)
let didt_fall_olive_mv = 1e-9 * 1000 * vecmax(abs(step_olive) * falling)
let didt_fall_ref_mv   = 1e-9 * 1000 * vecmax(abs(step_ref) * falling)
let didt_rise_olive_mv = 1e-9 * 1000 * vecmax(abs(step_olive) * rising)
let didt_rise_ref_mv   = 1e-9 * 1000 * vecmax(abs(step_ref) * rising)
let didt_fall_ratio    = didt_fall_olive_mv / didt_fall_ref_mv
let didt_rise_ratio    = didt_rise_olive_mv / didt_rise_ref_mv
print didt_fall_olive_mv didt_fall_ref_mv didt_rise_olive_mv didt_rise_ref_mv
print didt_fall_ratio didt_rise_ratio
.endc

.end
