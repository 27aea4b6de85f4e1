* ---------------------------------------------------------------------------
* tresa_drive.spice    Phase generator and switch-gate drivers
* ---------------------------------------------------------------------------

.subckt tresa_drive CLK FINE COARSE RST LATCH F_P1 F_P1E F_P2 F_P2H C_P1 C_P1E C_P2 C_P2H RSTH
+                   VDDL VDDA VSS

xphase   CLK FINE COARSE RST F_P2H C_P2H F_P1 F_P1EL F_P2 C_P1 C_P1EL C_P2 F_P2HLB C_P2HLB RSTHL LATCH
+        VDDL VSS tresa_phase

* shaped turn-off of the top-plate switches to VREF, one driver a gear
xedge1_f F_P1EL F_P1E VDDL VSS tresa_edge_lv
xedge1_c C_P1EL C_P1E VDDL VSS tresa_edge_lv

* The coarse top-plate line carries 64 gates and 14 fF of wire, the fine one
* a gate and 1 fF. This MIM makes up the difference.
xbal1_f  F_P1E VSS cap_cmim w=4.6e-6 l=4.6e-6

* level shifters
* The SUM-switch lines leave tresa_phase inverted, because their drivers
* take the complement.
xls_f    F_P2HLB F_P2HB VDDL VDDA VSS tresa_ls
xls_c    C_P2HLB C_P2HB VDDL VDDA VSS tresa_ls
xls_r    RSTHL   RSTH   VDDL VDDA VSS tresa_ls

* shaped turn-off of the SUM switches, one driver a gear
xedge_f  F_P2HB F_P2H VDDA VSS tresa_edge
xedge_c  C_P2HB C_P2H VDDA VSS tresa_edge

* The fine line carries one switch gate and a short wire, the coarse line 64
* gates and a longer one. This MIM makes up the difference, so that both gears
* see the same turn-off edge.
xbal_f   F_P2H VSS cap_cmim w=4.5e-6 l=4.5e-6

* estimated wire loads
cw_f_p2hb F_P2HB VSS 5f
cw_c_p2hb C_P2HB VSS 5f
cw_f_p1el F_P1EL VSS 2f
cw_c_p1el C_P1EL VSS 2f

.ends tresa_drive
