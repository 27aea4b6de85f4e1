* ---------------------------------------------------------------------------
* tresa_gate.spice     Channel gate driver: select latch and level shifter
* ---------------------------------------------------------------------------

.subckt tresa_gate SEL EN ENB G GB VDDL VDDA VSS

* select latch (VDDL)
xlat  SEL EN ENB SELQ SELQB VDDL VSS tresa_latch

* level-shifting latch (VDDA)
* The pull-downs are wide for 1.08 V of gate drive at slow_cold, and the
* cross-coupled loads weak and long, so that they lose to the pull-downs.
xmnl  LAT_B SELQ  VSS  VSS  sg13_hv_nmos w=4u   l=0.45u ng=4
xmnr  LAT   SELQB VSS  VSS  sg13_hv_nmos w=4u   l=0.45u ng=4
xmpl  LAT_B LAT   VDDA VDDA sg13_hv_pmos w=0.5u l=1u    ng=1
xmpr  LAT   LAT_B VDDA VDDA sg13_hv_pmos w=0.5u l=1u    ng=1

* gate drivers
* One stage each, because a hold's gate is a few fF. Small, to keep the
* latch nodes light.
xmpg  G     LAT_B VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u  ng=1
xmng  G     LAT_B VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
xmpgb GB    LAT   VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u  ng=1
xmngb GB    LAT   VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1

* estimated wire loads
cw_lat   LAT   VSS 1f
cw_lat_b LAT_B VSS 1f

.ends tresa_gate
