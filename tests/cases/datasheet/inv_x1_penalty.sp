Olive INV X1 delay at one grid point in one bias set, written apart from the characteriser
* ============================================================================
* tests/cases/datasheet/inv_x1_penalty.sp  INV X1 at 0.0966 ns and 0.0648 pF
* ============================================================================
* The test replaces each name in @ signs with the kit's model folder and the corner and
* bias of one set, and copies the extracted cell to cell.spice. The input is a
* straight ramp whose 20 to 80 % time is 0.0966 ns, so it runs from 0 to VDD
* in 0.161 ns.

.lib @MODELS@/cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.param vdd=@VDD@ vpw=@VPW@ vnw=@VNW@
.include cell.spice

* ----------------------------------------------------------------------------
* Inverter, supplies and load
* ----------------------------------------------------------------------------
Xinv a y vdd 0 vnw vpw olive_inv_x1
Vdd  vdd 0 {vdd}
Vpw  vpw 0 {vpw}
Vnw  vnw 0 {vnw}
Cl   y 0 0.0648p
Va   a 0 pwl(0 0 1n 0 1.161n {vdd} 11n {vdd} 11.161n 0)

* ----------------------------------------------------------------------------
* Delays from input to output at 50 %
* ----------------------------------------------------------------------------
.control
tran 1p 22n 0 10p
meas tran fall_delay trig v(a) val=@HALF@ rise=1 targ v(y) val=@HALF@ fall=1
meas tran rise_delay trig v(a) val=@HALF@ fall=1 targ v(y) val=@HALF@ rise=1
echo figures
print fall_delay rise_delay
.endc
.end
