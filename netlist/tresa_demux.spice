* ---------------------------------------------------------------------------
* tresa_demux.spice    Eight channel holds with latches and gate drivers
* ---------------------------------------------------------------------------

.subckt tresa_demux RAMP SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 LATCH VOUT0 VOUT1 VOUT2 VOUT3 VOUT4 VOUT5 VOUT6 VOUT7 VDDL VDDA VSS

* Each select passes a latch that is open only while ph1 and ph1e are high
* (LATCH from tresa_phase), so a gate moves only at the start of a period.

* ---- channel 0 ----
XLAT0  selq0 SEL0 LATCH VDDL VSS sg13g2_dlhq_1
XLS0   selq0 gate0 gate0_b VDDL VDDA VSS tresa_ls
XHOLD0 RAMP VOUT0 gate0 gate0_b VDDA VSS tresa_hold

* ---- channel 1 ----
XLAT1  selq1 SEL1 LATCH VDDL VSS sg13g2_dlhq_1
XLS1   selq1 gate1 gate1_b VDDL VDDA VSS tresa_ls
XHOLD1 RAMP VOUT1 gate1 gate1_b VDDA VSS tresa_hold

* ---- channel 2 ----
XLAT2  selq2 SEL2 LATCH VDDL VSS sg13g2_dlhq_1
XLS2   selq2 gate2 gate2_b VDDL VDDA VSS tresa_ls
XHOLD2 RAMP VOUT2 gate2 gate2_b VDDA VSS tresa_hold

* ---- channel 3 ----
XLAT3  selq3 SEL3 LATCH VDDL VSS sg13g2_dlhq_1
XLS3   selq3 gate3 gate3_b VDDL VDDA VSS tresa_ls
XHOLD3 RAMP VOUT3 gate3 gate3_b VDDA VSS tresa_hold

* ---- channel 4 ----
XLAT4  selq4 SEL4 LATCH VDDL VSS sg13g2_dlhq_1
XLS4   selq4 gate4 gate4_b VDDL VDDA VSS tresa_ls
XHOLD4 RAMP VOUT4 gate4 gate4_b VDDA VSS tresa_hold

* ---- channel 5 ----
XLAT5  selq5 SEL5 LATCH VDDL VSS sg13g2_dlhq_1
XLS5   selq5 gate5 gate5_b VDDL VDDA VSS tresa_ls
XHOLD5 RAMP VOUT5 gate5 gate5_b VDDA VSS tresa_hold

* ---- channel 6 ----
XLAT6  selq6 SEL6 LATCH VDDL VSS sg13g2_dlhq_1
XLS6   selq6 gate6 gate6_b VDDL VDDA VSS tresa_ls
XHOLD6 RAMP VOUT6 gate6 gate6_b VDDA VSS tresa_hold

* ---- channel 7 ----
XLAT7  selq7 SEL7 LATCH VDDL VSS sg13g2_dlhq_1
XLS7   selq7 gate7 gate7_b VDDL VDDA VSS tresa_ls
XHOLD7 RAMP VOUT7 gate7 gate7_b VDDA VSS tresa_hold

* ---- wire loads ----
* Estimated wire load of RAMP, about 500 um of metal past the eight holds.
CRAMP RAMP VSS 100f
* LATCH runs past the eight latches
CLATCH LATCH VSS 30f

.ends tresa_demux
