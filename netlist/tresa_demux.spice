* ---------------------------------------------------------------------------
* tresa_demux.spice    Eight channel holds with their gate drivers
* ---------------------------------------------------------------------------

.subckt tresa_demux RAMP SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VOUT0 VOUT1 VOUT2 VOUT3 VOUT4 VOUT5 VOUT6 VOUT7 VDDL VDDA VSS

* ---- channel 0 ----
XLS0   SEL0 gate0 gate0_b VDDL VDDA VSS tresa_ls
XHOLD0 RAMP VOUT0 gate0 gate0_b VDDA VSS tresa_hold

* ---- channel 1 ----
XLS1   SEL1 gate1 gate1_b VDDL VDDA VSS tresa_ls
XHOLD1 RAMP VOUT1 gate1 gate1_b VDDA VSS tresa_hold

* ---- channel 2 ----
XLS2   SEL2 gate2 gate2_b VDDL VDDA VSS tresa_ls
XHOLD2 RAMP VOUT2 gate2 gate2_b VDDA VSS tresa_hold

* ---- channel 3 ----
XLS3   SEL3 gate3 gate3_b VDDL VDDA VSS tresa_ls
XHOLD3 RAMP VOUT3 gate3 gate3_b VDDA VSS tresa_hold

* ---- channel 4 ----
XLS4   SEL4 gate4 gate4_b VDDL VDDA VSS tresa_ls
XHOLD4 RAMP VOUT4 gate4 gate4_b VDDA VSS tresa_hold

* ---- channel 5 ----
XLS5   SEL5 gate5 gate5_b VDDL VDDA VSS tresa_ls
XHOLD5 RAMP VOUT5 gate5 gate5_b VDDA VSS tresa_hold

* ---- channel 6 ----
XLS6   SEL6 gate6 gate6_b VDDL VDDA VSS tresa_ls
XHOLD6 RAMP VOUT6 gate6 gate6_b VDDA VSS tresa_hold

* ---- channel 7 ----
XLS7   SEL7 gate7 gate7_b VDDL VDDA VSS tresa_ls
XHOLD7 RAMP VOUT7 gate7 gate7_b VDDA VSS tresa_hold

* ---- wire loads ----
* Estimated wire load of RAMP, about 500 um of metal past the eight holds.
CRAMP RAMP VSS 100f

.ends tresa_demux
