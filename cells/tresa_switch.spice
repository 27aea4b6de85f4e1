* ---------------------------------------------------------------------------
* tresa_switch.spice   One gear's four plate switches
* ---------------------------------------------------------------------------

* fingers sets the gear: 1 for the fine unit, 64 for the coarse set, so that
* channel charge, overlap and junctions scale with the capacitance they serve.
* Written by hand because xschem puts no parameter on a top-level .subckt.

.subckt tresa_switch VREF SUM VSS TOP BOT P1 P1E P2 P2H fingers=1

* Every finger is the least width of its device. A finger settles its unit
* in under 1 ns, and each um of width costs about 0.06 LSB of coarse error
* through the channel charge that SUM and VREF share between the gears.

* bottom plate to VREF in ph1, to VSS in ph2
xbref  VREF P1  BOT  VSS sg13_lv_nmos w={0.15u*fingers} l=0.13u ng={fingers}
xbgnd  BOT  P2  VSS  VSS sg13_lv_nmos w={0.15u*fingers} l=0.13u ng={fingers}

* top plate to VREF in ph1e
xtref  VREF P1E TOP  VSS sg13_lv_nmos w={0.15u*fingers} l=0.13u ng={fingers}

* top plate to SUM in ph2: hv, because SUM rides to about 2 V at every reset
xtsum  SUM  P2H TOP  VSS sg13_hv_nmos w={0.15u*fingers} l=0.45u ng={fingers}

.ends tresa_switch
