noise: output noise estimate after 4095 fine steps
* ---------------------------------------------------------------------------
* noise.sp    Held output noise from .noise and accumulated kT/C
* ---------------------------------------------------------------------------

.include $ROOT/netlist/tresa_array.spice
.include $ROOT/netlist/tresa_core.spice
.include $ROOT/netlist/tresa_demux.spice

* ngspice has no periodic noise analysis, so the figure is an estimate. The
* loop is held in its fine transfer state (ph2), and three parts are added in
* power:
*   sampled kT/C of Cu, twice a step, over 4095 steps, 2 kT Cu 4095 / C_int^2
*   OTA and switch noise left on Cu when ph2 ends, 4095 (Cu / C_int)^2 vn_sum^2
*   noise on the hold at the end of its dwell, OTA noise through R_h and the
*   hold's own kT/C together, vn_hold^2
* Noise is integrated from 100 Hz, a little below the inverse of the 4.1 ms
* that a 4095-step ramp takes.

.param sel = 0

* ---------------------------------------------------------------------------
* Loop in the fine transfer state
* ---------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddl vddl 0 {vdd_logic}
vref ref  0 dc 0.3 ac 1
rref ref  vref 1k

xbias  vdda 0 ib  tresa_bias
xcore  vdda 0 vref ib sum ramp ramp f_p1 f_p1e f_p2 f_p2h c_p1 c_p1e c_p2 c_p2h rsth  tresa_core
* the select latches stand open, as they are in ph1
xdemux ramp sel0 0 0 0 0 0 0 0 vddl
+      vout0 vout1 vout2 vout3 vout4 vout5 vout6 vout7 vddl vdda 0  tresa_demux

* estimated wire load of RAMP to the demultiplexer
cw_demux ramp 0 200f

vf1   nf1  0 0
vf1e  nf1e 0 0
vf2   nf2  0 {vdd_logic}
vf2h  nf2h 0 {vdd}
vc1   nc1  0 {vdd_logic}
vc1e  nc1e 0 {vdd_logic}
vc2   nc2  0 0
vc2h  nc2h 0 0
vrst  nrst 0 0
vsel  nsel 0 {vdd_logic * sel}
rf1   nf1  f_p1  100
rf1e  nf1e f_p1e 100
rf2   nf2  f_p2  100
rf2h  nf2h f_p2h 100
rc1   nc1  c_p1  100
rc1e  nc1e c_p1e 100
rc2   nc2  c_p2  100
rc2h  nc2h c_p2h 100
rrst  nrst rsth  100
rsel  nsel sel0  100

* Outside reset SUM has no DC path. A DC source in series with a 1 GH inductor
* closes the loop at DC only and holds RAMP at 1.5 V.
vlevel ramp dcfb dc 1.2
ldc    dcfb sum  1g

* A hold with its gate open floats, and the operating point fails to converge.
* Each hold gets a 1 GOhm bleed to RAMP, noiseless and idle above 1 Hz.
rbleed0 vout0 ramp 1g noisy=0
rbleed1 vout1 ramp 1g noisy=0
rbleed2 vout2 ramp 1g noisy=0
rbleed3 vout3 ramp 1g noisy=0
rbleed4 vout4 ramp 1g noisy=0
rbleed5 vout5 ramp 1g noisy=0
rbleed6 vout6 ramp 1g noisy=0
rbleed7 vout7 ramp 1g noisy=0

* ---------------------------------------------------------------------------
* Resistor noise check
* ---------------------------------------------------------------------------
* A 30 kOhm rppd into 1 pF must show kT/C, 64 uV at 27 C.
xrcheck rcheck 0 0 rppd w=0.5e-6 l=124e-6 b=0
ccheck  rcheck 0 1p

.control
set num_threads=1
let boltzmann = 1.380649e-23
let kelvin    = 300.15
let unit_cap  = 24.6e-15
let int_cap   = 512 * unit_cap
let steps     = 4095

* Results of each noise run stay in its own plot, so the SUM figure is
* carried to the last plot in a variable.
noise v(rcheck) vref dec 20 100 1g
let rcheck_ratio = onoise_total / sqrt(boltzmann * kelvin / 1p)
set rcheck_value = $&rcheck_ratio
print rcheck_ratio

noise v(sum) vref dec 20 100 1g
let vn_sum = onoise_total
set vn_sum_value = $&vn_sum

alterparam sel=1
reset
noise v(vout0) vref dec 20 100 1g
let vn_hold = onoise_total
let vn_sum  = $vn_sum_value
let rcheck_ratio = $rcheck_value

let ktc_part  = 2 * boltzmann * kelvin * unit_cap * steps / int_cap^2
let sum_part  = steps * (unit_cap / int_cap)^2 * vn_sum^2
let hold_part = vn_hold^2
let out_uv    = 1e6 * sqrt(ktc_part + sum_part + hold_part)
let vn_sum_uv  = 1e6 * vn_sum
let vn_hold_uv = 1e6 * vn_hold
let ktc_uv     = 1e6 * sqrt(ktc_part)
print vn_sum_uv
print vn_hold_uv
print ktc_uv

* A silent poly resistor would hide the hold's kT/C, so no figure is given.
if rcheck_ratio > 0.9
  print out_uv
else
  echo "rppd shows no thermal noise, out_uv not given"
end
.endc
.end
