model_hold: hold settling and pedestal against level
* ---------------------------------------------------------------------------
* model_hold.sp        Hold settling and pedestal at five levels
* ---------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdda   VDDA 0 {vdd}
vddl   VDDL 0 {vdd_logic}

* The gates are closed from 0.1 us to 4.1 us. Each RAMP stands 0.1 V below
* its level until 2.1 us, when it steps up, and the hold settles from there.
vsel   SEL_SRC 0 pwl(0 0 100n 0 102n {vdd_logic} 4100n {vdd_logic} 4102n 0)
rsel   SEL_SRC SEL 100
xgate  SEL VDDL 0 G GB VDDL VDDA 0 tresa_gate

vr1    R1_SRC 0 pwl(0 0.2 2100n 0.2 2102n 0.3)
vr2    R2_SRC 0 pwl(0 0.8 2100n 0.8 2102n 0.9)
vr3    R3_SRC 0 pwl(0 1.4 2100n 1.4 2102n 1.5)
vr4    R4_SRC 0 pwl(0 2.0 2100n 2.0 2102n 2.1)
vr5    R5_SRC 0 pwl(0 2.6 2100n 2.6 2102n 2.7)
rr1    R1_SRC R1 1k
rr2    R2_SRC R2 1k
rr3    R3_SRC R3 1k
rr4    R4_SRC R4 1k
rr5    R5_SRC R5 1k
xh1    R1 H1 G GB VDDA 0 tresa_hold
xh2    R2 H2 G GB VDDA 0 tresa_hold
xh3    R3 H3 G GB VDDA 0 tresa_hold
xh4    R4 H4 G GB VDDA 0 tresa_hold
xh5    R5 H5 G GB VDDA 0 tresa_hold

.control
set num_threads=1
set wr_singlescale
save g r1 r2 r3 r4 r5 h1 h2 h3 h4 h5
tran 0.1n 4.6u 0 1n uic
wrdata model_hold_tran.txt v(g) v(r1) v(r2) v(r3) v(r4) v(r5) v(h1) v(h2) v(h3) v(h4) v(h5)
.endc
.end
