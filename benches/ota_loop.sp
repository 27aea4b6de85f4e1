ota_loop: loop gain of the integrator, broken between OTA_OUT and RAMP
* ---------------------------------------------------------------------------
* ota_loop.sp    Integrator loop gain, phase margin and DC gain
* ---------------------------------------------------------------------------

.include $ROOT/netlist/tresa_array.spice
.include $ROOT/netlist/tresa_core.spice
.include $ROOT/netlist/tresa_demux.spice

* ---------------------------------------------------------------------------
* Loop with its bias, demultiplexer and drivers
* ---------------------------------------------------------------------------
* The core's OTA output (OTA_OUT) and C_int's plate (RAMP) are ports of their
* own, so the probe sits in series between them outside the core.
.subckt loop_body VDDA VDDL VSS REF SUM OA RAMP NF1 NF1E NF2 NF2H NC1 NC1E NC2 NC2H NRST NSEL
xbias  VDDA VSS IB  tresa_bias
xcore  VDDA VSS VREF IB SUM RAMP OA F_P1 F_P1E F_P2 F_P2H C_P1 C_P1E C_P2 C_P2H RSTH  tresa_core
* the select latches stand open, as they are in ph1
xdemux RAMP SEL0 VSS VSS VSS VSS VSS VSS VSS VDDL
+      VOUT0 VOUT1 VOUT2 VOUT3 VOUT4 VOUT5 VOUT6 VOUT7 VDDL VDDA VSS  tresa_demux

* estimated wire load of RAMP to the demultiplexer
cw_demux RAMP VSS 200f

* A hold with its gate open floats, and the operating point fails to converge.
* Each hold gets a 1 GOhm bleed to RAMP, which moves nothing above 1 Hz.
rbleed0 VOUT0 RAMP 1g
rbleed1 VOUT1 RAMP 1g
rbleed2 VOUT2 RAMP 1g
rbleed3 VOUT3 RAMP 1g
rbleed4 VOUT4 RAMP 1g
rbleed5 VOUT5 RAMP 1g
rbleed6 VOUT6 RAMP 1g
rbleed7 VOUT7 RAMP 1g

* reference and gate drivers
rref  REF  VREF  1k
rf1   NF1  F_P1  100
rf1e  NF1E F_P1E 100
rf2   NF2  F_P2  100
rf2h  NF2H F_P2H 100
rc1   NC1  C_P1  100
rc1e  NC1E C_P1E 100
rc2   NC2  C_P2  100
rc2h  NC2H C_P2H 100
rrst  NRST RSTH  100
rsel  NSEL SEL0  100
.ends loop_body

* ---------------------------------------------------------------------------
* Supplies and static gate levels
* ---------------------------------------------------------------------------
* mode 0 is reset, 1 fine and 2 coarse. sel closes the gate of channel 0.
.param mode  = 0
.param sel   = 1
.param level = 1.5
.param fine   = {mode == 1 ? 1 : 0}
.param coarse = {mode == 2 ? 1 : 0}
.param reset  = {mode == 0 ? 1 : 0}
.param vout   = {mode == 0 ? 0.3 : level}

vdda vdda 0 {vdd}
vddl vddl 0 {vdd_logic}
vref ref  0 0.3

vf1   nf1  0 {vdd_logic * (1 - fine)}
vf1e  nf1e 0 {vdd_logic * (1 - fine)}
vf2   nf2  0 {vdd_logic * fine}
vf2h  nf2h 0 {vdd * fine}
vc1   nc1  0 {vdd_logic * (1 - coarse)}
vc1e  nc1e 0 {vdd_logic * (1 - coarse)}
vc2   nc2  0 {vdd_logic * coarse}
vc2h  nc2h 0 {vdd * coarse}
vrst  nrst 0 {vdd * reset}
vsel  nsel 0 {vdd_logic * sel}

* ---------------------------------------------------------------------------
* Probe
* ---------------------------------------------------------------------------
* C_int leaves SUM without a DC path outside reset. A DC source in series with
* a 1 GH inductor closes the loop at DC only and sets the RAMP level exactly.
* A 1 GOhm resistor fed by a set current left the operating point off level.
.param inject = 0
xloop vdda vddl 0 ref sum oa ramp nf1 nf1e nf2 nf2h nc1 nc1e nc2 nc2h nrst nsel loop_body
vinj  ramp oa  dc 0 ac {1 - inject}
iinj  0    ramp dc 0 ac {inject}
vlevel ramp dcfb dc {vout - 0.3}
ldc    dcfb sum  1g

.control
set num_threads=1

* Middlebrook's double injection. Each case runs twice, voltage injection
* into plot acN and current injection into plot acN+1, and the two are
* combined as T = (Tv Ti - 1) / (Tv + Ti + 2). The plots are named by count,
* so every case must keep exactly two ac runs.

* reset, gate closed
alterparam mode=0
alterparam sel=1
alterparam level=1.5
alterparam inject=0
reset
ac dec 20 10 1g
alterparam inject=1
reset
ac dec 20 10 1g
let tv = -ac1.v(oa) / ac1.v(ramp)
let ti = i(vinj) / (1 - i(vinj))
let t  = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_unity when tdb=0
meas ac ph_unity find tph at=f_unity
let pm_deg = ph_unity + 180
print pm_deg

* reset, gate open
alterparam mode=0
alterparam sel=0
alterparam level=1.5
alterparam inject=0
reset
ac dec 20 10 1g
alterparam inject=1
reset
ac dec 20 10 1g
let tv = -ac3.v(oa) / ac3.v(ramp)
let ti = i(vinj) / (1 - i(vinj))
let t  = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_unity when tdb=0
meas ac ph_unity find tph at=f_unity
let pm_deg = ph_unity + 180
print pm_deg

* fine, gate closed
alterparam mode=1
alterparam sel=1
alterparam level=1.5
alterparam inject=0
reset
ac dec 20 10 1g
alterparam inject=1
reset
ac dec 20 10 1g
let tv = -ac5.v(oa) / ac5.v(ramp)
let ti = i(vinj) / (1 - i(vinj))
let t  = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_unity when tdb=0
meas ac ph_unity find tph at=f_unity
let pm_deg = ph_unity + 180
print pm_deg

* fine, gate open
alterparam mode=1
alterparam sel=0
alterparam level=1.5
alterparam inject=0
reset
ac dec 20 10 1g
alterparam inject=1
reset
ac dec 20 10 1g
let tv = -ac7.v(oa) / ac7.v(ramp)
let ti = i(vinj) / (1 - i(vinj))
let t  = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_unity when tdb=0
meas ac ph_unity find tph at=f_unity
let pm_deg = ph_unity + 180
print pm_deg

* coarse, gate closed
alterparam mode=2
alterparam sel=1
alterparam level=1.5
alterparam inject=0
reset
ac dec 20 10 1g
alterparam inject=1
reset
ac dec 20 10 1g
let tv = -ac9.v(oa) / ac9.v(ramp)
let ti = i(vinj) / (1 - i(vinj))
let t  = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_unity when tdb=0
meas ac ph_unity find tph at=f_unity
let pm_deg = ph_unity + 180
print pm_deg

* coarse, gate open
alterparam mode=2
alterparam sel=0
alterparam level=1.5
alterparam inject=0
reset
ac dec 20 10 1g
alterparam inject=1
reset
ac dec 20 10 1g
let tv = -ac11.v(oa) / ac11.v(ramp)
let ti = i(vinj) / (1 - i(vinj))
let t  = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_unity when tdb=0
meas ac ph_unity find tph at=f_unity
let pm_deg = ph_unity + 180
print pm_deg

* DC gain against the RAMP level, fine configuration, gate open

alterparam mode=1
alterparam sel=0
alterparam level=0.3
alterparam inject=0
reset
ac dec 5 1m 10m
alterparam inject=1
reset
ac dec 5 1m 10m
let tv = -ac13.v(oa) / ac13.v(ramp)
let ti = i(vinj) / (1 - i(vinj))
let t  = (tv * ti - 1) / (tv + ti + 2)
let loop_gain_db_300mv = db(t[0])
print loop_gain_db_300mv

alterparam mode=1
alterparam sel=0
alterparam level=0.5
alterparam inject=0
reset
ac dec 5 1m 10m
alterparam inject=1
reset
ac dec 5 1m 10m
let tv = -ac15.v(oa) / ac15.v(ramp)
let ti = i(vinj) / (1 - i(vinj))
let t  = (tv * ti - 1) / (tv + ti + 2)
let loop_gain_db_500mv = db(t[0])
print loop_gain_db_500mv

alterparam mode=1
alterparam sel=0
alterparam level=1.5
alterparam inject=0
reset
ac dec 5 1m 10m
alterparam inject=1
reset
ac dec 5 1m 10m
let tv = -ac17.v(oa) / ac17.v(ramp)
let ti = i(vinj) / (1 - i(vinj))
let t  = (tv * ti - 1) / (tv + ti + 2)
let loop_gain_db_1500mv = db(t[0])
print loop_gain_db_1500mv

alterparam mode=1
alterparam sel=0
alterparam level=2.5
alterparam inject=0
reset
ac dec 5 1m 10m
alterparam inject=1
reset
ac dec 5 1m 10m
let tv = -ac19.v(oa) / ac19.v(ramp)
let ti = i(vinj) / (1 - i(vinj))
let t  = (tv * ti - 1) / (tv + ti + 2)
let loop_gain_db_2500mv = db(t[0])
print loop_gain_db_2500mv

alterparam mode=1
alterparam sel=0
alterparam level=2.7
alterparam inject=0
reset
ac dec 5 1m 10m
alterparam inject=1
reset
ac dec 5 1m 10m
let tv = -ac21.v(oa) / ac21.v(ramp)
let ti = i(vinj) / (1 - i(vinj))
let t  = (tv * ti - 1) / (tv + ti + 2)
let loop_gain_db_2700mv = db(t[0])
print loop_gain_db_2700mv
.endc
.end
