* ---------------------------------------------------------------------------
* tresa_latch.spice    Static D latch on VDDL
* ---------------------------------------------------------------------------

* Transparent while EN is high. Every enable that drives it also brings its
* complement, so the latch carries no clock inverter of its own.

.subckt tresa_latch D EN ENB Q QB VDDL VSS

* input gate
xmni  D  EN  X   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1
xmpi  D  ENB X   VDDL sg13_lv_pmos w=0.3u  l=0.13u ng=1

* forward inverters
xmn1  QB X   VSS VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1
xmp1  QB X   VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn2  Q  QB  VSS VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xmp2  Q  QB  VDDL VDDL sg13_lv_pmos w=1u   l=0.13u ng=1

* feedback gate, closed while EN is low
* Least width, so that an input change arriving early on EN's edge still wins.
xmnf  Q  ENB X   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
xmpf  Q  EN  X   VDDL sg13_lv_pmos w=0.15u l=0.13u ng=1

* estimated wire loads
cw_x  X  VSS 0.5f
cw_qb QB VSS 1f

.ends tresa_latch
