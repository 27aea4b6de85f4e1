* ---------------------------------------------------------------------------
* tresa_edge_lv.spice  Top-plate switch gate driver with a shaped turn-off
* ---------------------------------------------------------------------------

.subckt tresa_edge_lv IN OUT VDDL VSS

* input inverter
xmpi  INB IN   VDDL VDDL sg13_lv_pmos w=0.3u  l=0.13u ng=1
xmni  INB IN   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1

* driver
* Turn-on is fast, the line in about 1 ns. Turn-off runs through RS into
* the line and CPAD, about 47 kOhm and 130 fF, so that the top-plate switch
* leaves its channel charge on VREF and not on the floating top plate.
xmp   OUT INB  VDDL VDDL sg13_lv_pmos w=1u    l=0.13u ng=1
xmn   PD  INB  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xrs   OUT PD   VSS       rhigh w=0.5e-6 l=16e-6 b=0

* 97 fF, so that the MIM and not the switch gates sets the edge
xpad  OUT VSS  cap_cmim w=8e-6 l=8e-6

* estimated wire loads
cw_inb INB VSS 1f
cw_pd  PD  VSS 1f

.ends tresa_edge_lv
