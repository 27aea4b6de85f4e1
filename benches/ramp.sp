* ramp: fine steps, coarse steps and gear changes of the integrator core
* ---------------------------------------------------------------------------
* ramp.sp    Integrator ramp sampled once a period
* ---------------------------------------------------------------------------

* Method and tolerances: gear and reltol 1e-4 from the configuration, trtol 7,
* a largest step of 2 ns, and breakpoints near the clock edges. With 20 ns the
* fast pass at tt stopped where ph1e rose, with 5 ns one mismatch sample of
* this deck stopped at the same place (failure log, sections 19 and 20).

.include $ROOT/netlist/tresa_array.spice
.include $ROOT/netlist/tresa_core.spice
.include $ROOT/netlist/tresa_drive.spice
.include $ROOT/benches/breakpoints.spice

* supplies and reference, ramped from 0 V so that the run starts with uic
vdda   VDDA 0 pwl(0 0 100n {vdd})
vddl   VDDL 0 pwl(0 0 100n {vdd_logic})
vref   VREF_SRC 0 0.3
rref   VREF_SRC VREF 1k

* clock, period k starts at the rising edge at 2 us + k us
vclk   CLK_SRC 0 pulse(0 {vdd_logic} 2u 1n 1n 499n 1u)
rclk   CLK_SRC CLK 100

* controls change 5 ns after the falling edge before their period
* periods 0 and 1 reset, 2 to 34 fine, 35 to 65 coarse, 66 to 97 fine,
* 98 to 128 coarse and 129 to 160 fine
vrst   RST_SRC 0 pwl(0 {vdd_logic} 3.505u {vdd_logic} 3.507u 0)
vfine  FINE_SRC 0 pwl(0 0 3.505u 0 3.507u {vdd_logic} 36.505u {vdd_logic} 36.507u 0 67.505u 0 67.507u {vdd_logic}
+ 99.505u {vdd_logic} 99.507u 0 130.505u 0 130.507u {vdd_logic})
vcoar  COARSE_SRC 0 pwl(0 0 36.505u 0 36.507u {vdd_logic} 67.505u {vdd_logic} 67.507u 0 99.505u 0 99.507u {vdd_logic}
+ 130.505u {vdd_logic} 130.507u 0)
rrst   RST_SRC    RST    100
rfine  FINE_SRC   FINE   100
rcoar  COARSE_SRC COARSE 100

* phase generator and switch-gate drivers
xdrive CLK FINE COARSE RST LATCH F_P1 F_P1E F_P2 F_P2H C_P1 C_P1E C_P2 C_P2H RSTH VDDL VDDA 0 tresa_drive
* the eight select latches of the demultiplexer, as their gate capacitance
clatch LATCH 0 60f

* core and bias
xcore  VDDA 0 VREF IB SUM RAMP F_P1 F_P1E F_P2 F_P2H C_P1 C_P1E C_P2 C_P2H RSTH tresa_core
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

* time-step control
xbp    0 step_breakpoints t0=2u

.control
set num_threads=1
save ramp sum vref
tran 1n 163.6u 0 2n uic
rusage trantime totiter traniter tranpoints

meas tran sum_min_v min v(sum) from=2u
meas tran sum_max_v max v(sum) from=2u
meas tran vref_min_v min v(vref) from=2u
meas tran vref_max_v max v(vref) from=2u

* The level of period k is RAMP 20 ns before the clock falls in period k + 1,
* on a 1 ns grid. By then the SUM switches of period k have opened and their
* charge is on C_int, as a hold would see it, and period k + 1 has not begun
* its transfer.
linearize v(ramp)
set tranplot = $curplot
let points = length(v(ramp))
let levels = vector(161) * 0
let count = 0
let k = 0
while k < 161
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
let period = vector(161)
let levels = {$tranplot}.levels
setscale period
wrdata levels.txt levels
.endc
.end
