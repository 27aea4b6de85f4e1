* ramp: fine steps, coarse steps and gear changes of the integrator core
* ---------------------------------------------------------------------------
* ramp.sp    Integrator ramp sampled once a period
* ---------------------------------------------------------------------------

* Method and tolerances: gear and reltol 1e-4 from the configuration, trtol 7
* and a largest step of 4 ns. The step control of benches/ramp_steps.spice
* holds the step near 0.1 ns through each clock edge, near 1 ns where the
* phase generator and the transfer move and near 0.2 ns where ph1e rises and
* where the SUM-switch gates are sensed off, where the long runs stopped
* (failure log, sections 19 to 22, 33 and 39).

.include $ROOT/netlist/tresa_array.spice
.include $ROOT/netlist/tresa_core.spice
.include $ROOT/netlist/tresa_drive.spice
.include $ROOT/benches/ramp_steps.spice

* supplies and reference, ramped from 0 V so that the run starts with uic
vdda   VDDA 0 pwl(0 0 100n {vdd})
vddl   VDDL 0 pwl(0 0 100n {vdd_logic})
vref   VREF_SRC 0 0.3
rref   VREF_SRC VREF 1k

* clock, period k starts at the rising edge at 2 us + k us
vclk   CLK_SRC 0 pulse(0 {vdd_logic} 2u 1n 1n 499n 1u)
rclk   CLK_SRC CLK 100

* Controls change 5 ns after the falling edge before their period.
*   0, 1       reset
*   2 - 34     fine, from code 0
*   35         the bottom coarse step
*   36, 37     preset to code 1953, no gear
*   38         no gear
*   39         coarse, to code 2017
*   40 - 71    fine
*   72, 73     preset to code 3905, no gear
*   74         no gear
*   75         coarse, to code 3969
*   76         the top coarse step
*   77 - 108   fine, to code 4065
vrst   RST_SRC 0 pwl(0 {vdd_logic} 3.505u {vdd_logic} 3.507u 0)
vfine  FINE_SRC 0 pwl(0 0 3.505u 0 3.507u {vdd_logic} 36.505u {vdd_logic} 36.507u 0 41.505u 0 41.507u {vdd_logic}
+ 73.505u {vdd_logic} 73.507u 0 78.505u 0 78.507u {vdd_logic})
vcoar  COARSE_SRC 0 pwl(0 0 36.505u 0 36.507u {vdd_logic} 37.505u {vdd_logic} 37.507u 0 40.505u 0 40.507u {vdd_logic}
+ 41.505u {vdd_logic} 41.507u 0 76.505u 0 76.507u {vdd_logic} 78.505u {vdd_logic} 78.507u 0)
rrst   RST_SRC    RST    100
rfine  FINE_SRC   FINE   100
rcoar  COARSE_SRC COARSE 100

* phase generator and switch-gate drivers
xdrive CLK FINE COARSE RST LATCH F_P1 F_P1E F_P2 F_P2H C_P1 C_P1E C_P2 C_P2H RSTH VDDL VDDA 0 tresa_drive
* the eight select latches of the demultiplexer, as their gate capacitance
clatch LATCH 0 60f

* core and bias
xcore  VDDA 0 VREF IB SUM RAMP RAMP F_P1 F_P1E F_P2 F_P2H C_P1 C_P1E C_P2 C_P2H RSTH tresa_core
xbias  VDDA 0 IB tresa_bias

* RAMP drives the eight holds of the demultiplexer, every gate open. Their
* level shifters would sit still at the rails for the whole run, so the gates
* are tied there instead, which saves a sixth of the devices.
xhold0 RAMP VOUT0 0 VDDA VDDA 0 tresa_hold
xhold1 RAMP VOUT1 0 VDDA VDDA 0 tresa_hold
xhold2 RAMP VOUT2 0 VDDA VDDA 0 tresa_hold
xhold3 RAMP VOUT3 0 VDDA VDDA 0 tresa_hold
xhold4 RAMP VOUT4 0 VDDA VDDA 0 tresa_hold
xhold5 RAMP VOUT5 0 VDDA VDDA 0 tresa_hold
xhold6 RAMP VOUT6 0 VDDA VDDA 0 tresa_hold
xhold7 RAMP VOUT7 0 VDDA VDDA 0 tresa_hold
cw_demux RAMP 0 100f

* Preset of C_int. The control section sets this source only while no gear
* is selected (periods 36, 37, 72 and 73), and it is an exact zero with no
* conductance in every other period, so no step that a row measures sees it.
* It draws charge from SUM as a step would. RAMP and the holds follow at
* about 1 V/us, far slower than RAMP moves at the start of a coarse step, and
* SUM stays within 60 mV of VREF, where a coarse step takes it 190 mV below.
* Each preset is the same run's coarse step 29 times over: from the
* level after the bottom coarse step (code 97) with that step, and from the
* level after the middle window (code 2049) with the coarse step before it.
* A first current of 1.15 us is set from the drawn C_int, the C_int that it
* shows sets a second current of 120 ns for the rest, and a whole period
* without gear or preset follows before the next coarse step.
ipreset SUM 0 dc 0

* time-step control
xedges 0 step_edges t0=2u
xgov   0 step_governor t0=2u
xbandd xdrive.xphase.d1_b   VDDL 0 step_band_governor t0=2u
xbandf xdrive.xphase.f_p2hn VDDL 0 step_band_governor t0=2u
xbandc xdrive.xphase.c_p2hn VDDL 0 step_band_governor t0=2u

* corners every 0.1 ns over each 2 ns edge of the controls, which enter the
* latches of the phase generator
vctl   BC 0 pwl(0.0n 0 3505.0n 0 3505.1n 1 3505.2n 0 3505.3n 1 3505.4n 0 3505.5n 1 3505.6n 0
+ 3505.7n 1 3505.8n 0 3505.9n 1 3506.0n 0 3506.1n 1 3506.2n 0 3506.3n 1 3506.4n 0 3506.5n 1
+ 3506.6n 0 3506.7n 1 3506.8n 0 3506.9n 1 3507.0n 0 3507.1n 1 3507.2n 0 36505.0n 0 36505.1n 1
+ 36505.2n 0 36505.3n 1 36505.4n 0 36505.5n 1 36505.6n 0 36505.7n 1 36505.8n 0 36505.9n 1
+ 36506.0n 0 36506.1n 1 36506.2n 0 36506.3n 1 36506.4n 0 36506.5n 1 36506.6n 0 36506.7n 1
+ 36506.8n 0 36506.9n 1 36507.0n 0 36507.1n 1 36507.2n 0 37505.0n 0 37505.1n 1 37505.2n 0
+ 37505.3n 1 37505.4n 0 37505.5n 1 37505.6n 0 37505.7n 1 37505.8n 0 37505.9n 1 37506.0n 0
+ 37506.1n 1 37506.2n 0 37506.3n 1 37506.4n 0 37506.5n 1 37506.6n 0 37506.7n 1 37506.8n 0
+ 37506.9n 1 37507.0n 0 37507.1n 1 37507.2n 0 40505.0n 0 40505.1n 1 40505.2n 0 40505.3n 1
+ 40505.4n 0 40505.5n 1 40505.6n 0 40505.7n 1 40505.8n 0 40505.9n 1 40506.0n 0 40506.1n 1
+ 40506.2n 0 40506.3n 1 40506.4n 0 40506.5n 1 40506.6n 0 40506.7n 1 40506.8n 0 40506.9n 1
+ 40507.0n 0 40507.1n 1 40507.2n 0 41505.0n 0 41505.1n 1 41505.2n 0 41505.3n 1 41505.4n 0
+ 41505.5n 1 41505.6n 0 41505.7n 1 41505.8n 0 41505.9n 1 41506.0n 0 41506.1n 1 41506.2n 0
+ 41506.3n 1 41506.4n 0 41506.5n 1 41506.6n 0 41506.7n 1 41506.8n 0 41506.9n 1 41507.0n 0
+ 41507.1n 1 41507.2n 0 73505.0n 0 73505.1n 1 73505.2n 0 73505.3n 1 73505.4n 0 73505.5n 1
+ 73505.6n 0 73505.7n 1 73505.8n 0 73505.9n 1 73506.0n 0 73506.1n 1 73506.2n 0 73506.3n 1
+ 73506.4n 0 73506.5n 1 73506.6n 0 73506.7n 1 73506.8n 0 73506.9n 1 73507.0n 0 73507.1n 1
+ 73507.2n 0 76505.0n 0 76505.1n 1 76505.2n 0 76505.3n 1 76505.4n 0 76505.5n 1 76505.6n 0
+ 76505.7n 1 76505.8n 0 76505.9n 1 76506.0n 0 76506.1n 1 76506.2n 0 76506.3n 1 76506.4n 0
+ 76506.5n 1 76506.6n 0 76506.7n 1 76506.8n 0 76506.9n 1 76507.0n 0 76507.1n 1 76507.2n 0
+ 78505.0n 0 78505.1n 1 78505.2n 0 78505.3n 1 78505.4n 0 78505.5n 1 78505.6n 0 78505.7n 1
+ 78505.8n 0 78505.9n 1 78506.0n 0 78506.1n 1 78506.2n 0 78506.3n 1 78506.4n 0 78506.5n 1
+ 78506.6n 0 78506.7n 1 78506.8n 0 78506.9n 1 78507.0n 0 78507.1n 1 78507.2n 0)
rctl   BC 0 1meg

.control
set num_threads=1
save ramp sum vref
stop when time = 38.55u
stop when time = 39.70u
stop when time = 39.85u
stop when time = 39.97u
stop when time = 74.55u
stop when time = 75.70u
stop when time = 75.85u
stop when time = 75.97u
tran 1n 111.6u 0 4n uic

* preset to code 1953, from the bottom coarse step (periods 34 and 35 are
* sampled at 37.48 and 38.48 us)
let drawn_cint = 12.6e-12
meas tran lower_34 find v(ramp) at=37.48u
meas tran lower_35 find v(ramp) at=38.48u
let start_mid = v(ramp)[length(v(ramp)) - 1]
let target_mid = lower_35 + 29*(lower_35 - lower_34)
let first_mid = 0.97*(target_mid - start_mid)*drawn_cint/1.15e-6
alter ipreset dc = $&first_mid
resume
alter ipreset dc = 0
resume
let reached_mid = v(ramp)[length(v(ramp)) - 1]
let cint_mid = first_mid*1.15e-6/(reached_mid - start_mid)
let second_mid = (target_mid - reached_mid)*cint_mid/0.12e-6
alter ipreset dc = $&second_mid
resume
alter ipreset dc = 0
resume

* preset to code 3905, from the coarse step of period 39 (periods 38, 39 and
* 71 are sampled at 41.48, 42.48 and 74.48 us)
meas tran middle_38 find v(ramp) at=41.48u
meas tran middle_39 find v(ramp) at=42.48u
meas tran middle_71 find v(ramp) at=74.48u
let start_top = v(ramp)[length(v(ramp)) - 1]
let target_top = middle_71 + 29*(middle_39 - middle_38)
let first_top = 0.97*(target_top - start_top)*drawn_cint/1.15e-6
alter ipreset dc = $&first_top
resume
alter ipreset dc = 0
resume
let reached_top = v(ramp)[length(v(ramp)) - 1]
let cint_top = first_top*1.15e-6/(reached_top - start_top)
let second_top = (target_top - reached_top)*cint_top/0.12e-6
alter ipreset dc = $&second_top
resume
alter ipreset dc = 0
resume

rusage trantime totiter traniter tranpoints
let preset_cint_pf = cint_mid*1e12
print preset_cint_pf
let preset_cint_pf = cint_top*1e12
print preset_cint_pf

meas tran sum_min_v min v(sum) from=2u
meas tran sum_max_v max v(sum) from=2u
meas tran vref_min_v min v(vref) from=2u
meas tran vref_max_v max v(vref) from=2u
meas tran preset_sum_min_v min v(sum) from=38.55u to=40u
meas tran preset_sum_max_v max v(sum) from=38.55u to=40u
meas tran preset_sum_min_v min v(sum) from=74.55u to=76u
meas tran preset_sum_max_v max v(sum) from=74.55u to=76u

* The level of period k is RAMP 20 ns before the clock falls in period k + 1,
* on a 1 ns grid. By then the SUM switches of period k have opened and their
* charge is on C_int, as a hold would see it, and period k + 1 has not begun
* its transfer.
linearize v(ramp)
set tranplot = $curplot
let points = length(v(ramp))
let levels = vector(109) * 0
let count = 0
let k = 0
while k < 109
  let index = 2000 + (k + 1) * 1000 + 480
  if index < points
    let levels[k] = v(ramp)[index]
    let count = count + 1
  end
  let k = k + 1
end
echo "ramp_samples = $&count"

* period index and level, two columns
setplot new
let period = vector(109)
let levels = {$tranplot}.levels
setscale period
wrdata levels.txt levels
.endc
.end
