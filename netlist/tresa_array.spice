* ---------------------------------------------------------------------------
* tresa_array.spice    Fine and coarse unit array with dummy ring
* ---------------------------------------------------------------------------

.subckt tresa_array VREF SUM VSS F_P1 F_P1E F_P2 F_P2H C_P1 C_P1E C_P2 C_P2H

* Units sit on a 7 x 15 grid, named by row and column. The fine unit is at the
* centre, the 64 coarse units fill the 5 x 13 block around it, and the outer ring
* is dummies, plain Cu plates on VSS with no switches, so that they load
* neither SUM nor the phase lines. Each gear's plates are joined into one top
* and one bottom trunk, and one switch set serves each gear.

* switch sets, the coarse set 64 fingers of the fine set's devices
xsw_f  VREF SUM VSS F_TOP F_BOT F_P1 F_P1E F_P2 F_P2H tresa_switch fingers=1
xsw_c  VREF SUM VSS C_TOP C_BOT C_P1 C_P1E C_P2 C_P2H tresa_switch fingers=64

* fine unit
xu_r3c07    F_TOP F_BOT VSS tresa_unit

* coarse units
xu_r1c01    C_TOP C_BOT VSS tresa_unit
xu_r1c02    C_TOP C_BOT VSS tresa_unit
xu_r1c03    C_TOP C_BOT VSS tresa_unit
xu_r1c04    C_TOP C_BOT VSS tresa_unit
xu_r1c05    C_TOP C_BOT VSS tresa_unit
xu_r1c06    C_TOP C_BOT VSS tresa_unit
xu_r1c07    C_TOP C_BOT VSS tresa_unit
xu_r1c08    C_TOP C_BOT VSS tresa_unit
xu_r1c09    C_TOP C_BOT VSS tresa_unit
xu_r1c10    C_TOP C_BOT VSS tresa_unit
xu_r1c11    C_TOP C_BOT VSS tresa_unit
xu_r1c12    C_TOP C_BOT VSS tresa_unit
xu_r1c13    C_TOP C_BOT VSS tresa_unit
xu_r2c01    C_TOP C_BOT VSS tresa_unit
xu_r2c02    C_TOP C_BOT VSS tresa_unit
xu_r2c03    C_TOP C_BOT VSS tresa_unit
xu_r2c04    C_TOP C_BOT VSS tresa_unit
xu_r2c05    C_TOP C_BOT VSS tresa_unit
xu_r2c06    C_TOP C_BOT VSS tresa_unit
xu_r2c07    C_TOP C_BOT VSS tresa_unit
xu_r2c08    C_TOP C_BOT VSS tresa_unit
xu_r2c09    C_TOP C_BOT VSS tresa_unit
xu_r2c10    C_TOP C_BOT VSS tresa_unit
xu_r2c11    C_TOP C_BOT VSS tresa_unit
xu_r2c12    C_TOP C_BOT VSS tresa_unit
xu_r2c13    C_TOP C_BOT VSS tresa_unit
xu_r3c01    C_TOP C_BOT VSS tresa_unit
xu_r3c02    C_TOP C_BOT VSS tresa_unit
xu_r3c03    C_TOP C_BOT VSS tresa_unit
xu_r3c04    C_TOP C_BOT VSS tresa_unit
xu_r3c05    C_TOP C_BOT VSS tresa_unit
xu_r3c06    C_TOP C_BOT VSS tresa_unit
xu_r3c08    C_TOP C_BOT VSS tresa_unit
xu_r3c09    C_TOP C_BOT VSS tresa_unit
xu_r3c10    C_TOP C_BOT VSS tresa_unit
xu_r3c11    C_TOP C_BOT VSS tresa_unit
xu_r3c12    C_TOP C_BOT VSS tresa_unit
xu_r3c13    C_TOP C_BOT VSS tresa_unit
xu_r4c01    C_TOP C_BOT VSS tresa_unit
xu_r4c02    C_TOP C_BOT VSS tresa_unit
xu_r4c03    C_TOP C_BOT VSS tresa_unit
xu_r4c04    C_TOP C_BOT VSS tresa_unit
xu_r4c05    C_TOP C_BOT VSS tresa_unit
xu_r4c06    C_TOP C_BOT VSS tresa_unit
xu_r4c07    C_TOP C_BOT VSS tresa_unit
xu_r4c08    C_TOP C_BOT VSS tresa_unit
xu_r4c09    C_TOP C_BOT VSS tresa_unit
xu_r4c10    C_TOP C_BOT VSS tresa_unit
xu_r4c11    C_TOP C_BOT VSS tresa_unit
xu_r4c12    C_TOP C_BOT VSS tresa_unit
xu_r4c13    C_TOP C_BOT VSS tresa_unit
xu_r5c01    C_TOP C_BOT VSS tresa_unit
xu_r5c02    C_TOP C_BOT VSS tresa_unit
xu_r5c03    C_TOP C_BOT VSS tresa_unit
xu_r5c04    C_TOP C_BOT VSS tresa_unit
xu_r5c05    C_TOP C_BOT VSS tresa_unit
xu_r5c06    C_TOP C_BOT VSS tresa_unit
xu_r5c07    C_TOP C_BOT VSS tresa_unit
xu_r5c08    C_TOP C_BOT VSS tresa_unit
xu_r5c09    C_TOP C_BOT VSS tresa_unit
xu_r5c10    C_TOP C_BOT VSS tresa_unit
xu_r5c11    C_TOP C_BOT VSS tresa_unit
xu_r5c12    C_TOP C_BOT VSS tresa_unit
xu_r5c13    C_TOP C_BOT VSS tresa_unit

* dummy ring
xd_r0c00    VSS tresa_dummy
xd_r0c01    VSS tresa_dummy
xd_r0c02    VSS tresa_dummy
xd_r0c03    VSS tresa_dummy
xd_r0c04    VSS tresa_dummy
xd_r0c05    VSS tresa_dummy
xd_r0c06    VSS tresa_dummy
xd_r0c07    VSS tresa_dummy
xd_r0c08    VSS tresa_dummy
xd_r0c09    VSS tresa_dummy
xd_r0c10    VSS tresa_dummy
xd_r0c11    VSS tresa_dummy
xd_r0c12    VSS tresa_dummy
xd_r0c13    VSS tresa_dummy
xd_r0c14    VSS tresa_dummy
xd_r1c00    VSS tresa_dummy
xd_r1c14    VSS tresa_dummy
xd_r2c00    VSS tresa_dummy
xd_r2c14    VSS tresa_dummy
xd_r3c00    VSS tresa_dummy
xd_r3c14    VSS tresa_dummy
xd_r4c00    VSS tresa_dummy
xd_r4c14    VSS tresa_dummy
xd_r5c00    VSS tresa_dummy
xd_r5c14    VSS tresa_dummy
xd_r6c00    VSS tresa_dummy
xd_r6c01    VSS tresa_dummy
xd_r6c02    VSS tresa_dummy
xd_r6c03    VSS tresa_dummy
xd_r6c04    VSS tresa_dummy
xd_r6c05    VSS tresa_dummy
xd_r6c06    VSS tresa_dummy
xd_r6c07    VSS tresa_dummy
xd_r6c08    VSS tresa_dummy
xd_r6c09    VSS tresa_dummy
xd_r6c10    VSS tresa_dummy
xd_r6c11    VSS tresa_dummy
xd_r6c12    VSS tresa_dummy
xd_r6c13    VSS tresa_dummy
xd_r6c14    VSS tresa_dummy

* estimated wire loads: trunks from the units to the switch sets, and the gate
* lines across the switch sets
cw_sum    SUM    VSS 40f
cw_vref   VREF   VSS 60f
cw_c_top  C_TOP  VSS 40f
cw_c_bot  C_BOT  VSS 40f
cw_f_top  F_TOP  VSS 5f
cw_f_bot  F_BOT  VSS 5f
cw_c_p1   C_P1   VSS 20f
cw_c_p1e  C_P1E  VSS 20f
cw_c_p2   C_P2   VSS 20f
cw_c_p2h  C_P2H  VSS 20f
cw_f_p1   F_P1   VSS 5f
cw_f_p1e  F_P1E  VSS 5f
cw_f_p2   F_P2   VSS 5f
cw_f_p2h  F_P2H  VSS 5f

.ends tresa_array
