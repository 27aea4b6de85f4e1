* ---------------------------------------------------------------------------
* tresa_demux.spice    Eight channel holds with their gate drivers
* ---------------------------------------------------------------------------

.subckt tresa_demux RAMP SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 LATCH VOUT0 VOUT1 VOUT2 VOUT3 VOUT4 VOUT5 VOUT6 VOUT7 VDDL VDDA VSS

* Each select passes a latch that is open only while ph1 and ph1e are high
* (LATCH from tresa_phase), so a gate moves only at the start of a period.
xlatchb LATCHB LATCH VDDL VSS sg13g2_inv_1

* ---- channel 0 ----
XGATE0 SEL0 LATCH LATCHB gate0 gate0_b VDDL VDDA VSS tresa_gate
XHOLD0 RAMP VOUT0 gate0 gate0_b VDDA VSS tresa_hold

* ---- channel 1 ----
XGATE1 SEL1 LATCH LATCHB gate1 gate1_b VDDL VDDA VSS tresa_gate
XHOLD1 RAMP VOUT1 gate1 gate1_b VDDA VSS tresa_hold

* ---- channel 2 ----
XGATE2 SEL2 LATCH LATCHB gate2 gate2_b VDDL VDDA VSS tresa_gate
XHOLD2 RAMP VOUT2 gate2 gate2_b VDDA VSS tresa_hold

* ---- channel 3 ----
XGATE3 SEL3 LATCH LATCHB gate3 gate3_b VDDL VDDA VSS tresa_gate
XHOLD3 RAMP VOUT3 gate3 gate3_b VDDA VSS tresa_hold

* ---- channel 4 ----
XGATE4 SEL4 LATCH LATCHB gate4 gate4_b VDDL VDDA VSS tresa_gate
XHOLD4 RAMP VOUT4 gate4 gate4_b VDDA VSS tresa_hold

* ---- channel 5 ----
XGATE5 SEL5 LATCH LATCHB gate5 gate5_b VDDL VDDA VSS tresa_gate
XHOLD5 RAMP VOUT5 gate5 gate5_b VDDA VSS tresa_hold

* ---- channel 6 ----
XGATE6 SEL6 LATCH LATCHB gate6 gate6_b VDDL VDDA VSS tresa_gate
XHOLD6 RAMP VOUT6 gate6 gate6_b VDDA VSS tresa_hold

* ---- channel 7 ----
XGATE7 SEL7 LATCH LATCHB gate7 gate7_b VDDL VDDA VSS tresa_gate
XHOLD7 RAMP VOUT7 gate7 gate7_b VDDA VSS tresa_hold

* ---- wire loads ----
* Estimated wire load of RAMP, about 500 um of metal past the eight holds.
CRAMP RAMP VSS 100f
* LATCH and LATCHB run past the eight latches
CLATCH  LATCH  VSS 30f
CLATCHB LATCHB VSS 30f

.ends tresa_demux
