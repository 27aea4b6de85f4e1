model_leak: leakage and capacitance of an open hold against level
* ---------------------------------------------------------------------------
* model_leak.sp        Open holds held at six levels, RAMP low and high
* ---------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdda   VDDA 0 {vdd}
vddl   VDDL 0 {vdd_logic}

* Each hold is held at its level by a source, with RAMP at 0.3 V (A) or
* 2.7 V (B). The sources' currents are the leakage into the holds.
vopen  OPEN_SRC 0 0
ropen  OPEN_SRC OPEN 100
xgateo OPEN VDDL 0 GO GBO VDDL VDDA 0 tresa_gate
vra    RA_SRC 0 0.3
vrb    RB_SRC 0 2.7
rra    RA_SRC RA 1k
rrb    RB_SRC RB 1k

vla1   LA1 0 0.0
vla2   LA2 0 0.3
vla3   LA3 0 0.9
vla4   LA4 0 dc 1.5 ac 1
vla5   LA5 0 2.1
vla6   LA6 0 2.7
vlb1   LB1 0 0.0
vlb2   LB2 0 0.3
vlb3   LB3 0 0.9
vlb4   LB4 0 1.5
vlb5   LB5 0 2.1
vlb6   LB6 0 2.7
xla1   RA LA1 GO GBO VDDA 0 tresa_hold
xla2   RA LA2 GO GBO VDDA 0 tresa_hold
xla3   RA LA3 GO GBO VDDA 0 tresa_hold
xla4   RA LA4 GO GBO VDDA 0 tresa_hold
xla5   RA LA5 GO GBO VDDA 0 tresa_hold
xla6   RA LA6 GO GBO VDDA 0 tresa_hold
xlb1   RB LB1 GO GBO VDDA 0 tresa_hold
xlb2   RB LB2 GO GBO VDDA 0 tresa_hold
xlb3   RB LB3 GO GBO VDDA 0 tresa_hold
xlb4   RB LB4 GO GBO VDDA 0 tresa_hold
xlb5   RB LB5 GO GBO VDDA 0 tresa_hold
xlb6   RB LB6 GO GBO VDDA 0 tresa_hold

.control
set num_threads=1

* the leakage is a few pA at most
option reltol=1e-6 abstol=1e-14
op
print i(vla1) i(vla2) i(vla3) i(vla4) i(vla5) i(vla6)
print i(vlb1) i(vlb2) i(vlb3) i(vlb4) i(vlb5) i(vlb6)
ac lin 1 1meg 1meg
let hold_cap_f = -imag(i(vla4)) / (2 * pi * 1e6)
print hold_cap_f
.endc
.end
