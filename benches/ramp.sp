* ramp: fine steps, coarse steps and gear changes of the integrator core
* ---------------------------------------------------------------------------
* ramp.sp    Integrator ramp sampled once a period
* ---------------------------------------------------------------------------

* Method and tolerances: gear and reltol 1e-4 from the configuration, trtol 7,
* a largest step of 2 ns, and breakpoints near the clock edges. With 20 ns the
* fast pass at tt stopped where ph1e rose, with 5 ns one mismatch sample of
* this deck stopped at the same place (failure log, sections 19 and 20).
* A second breakpoint source holds the step near 0.1 ns through each clock
* edge and near 0.2 ns where ph1e rises at tt, where the ramp's stops fell
* (failure log, section 33).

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
xbpf   0 step_breakpoints_fine t0=2u

* corners every 0.1 ns over each clock edge and every 0.5 ns from 90 to 150 ns
* after each rising edge
.subckt step_breakpoints_fine VSS t0=0
vfine  BF VSS pwl(0n 0 0.1n 1 0.2n 0 0.3n 1 0.4n 0 0.5n 1 0.6n 0 0.7n 1 0.8n 0 0.9n 1 1n 0 
+ 1.1n 1 1.2n 0 90n 1 90.5n 0 91n 1 91.5n 0 92n 1 92.5n 0 93n 1 93.5n 0 94n 1 94.5n 0 95n 1 
+ 95.5n 0 96n 1 96.5n 0 97n 1 97.5n 0 98n 1 98.5n 0 99n 1 99.5n 0 100n 1 100.5n 0 101n 1 
+ 101.5n 0 102n 1 102.5n 0 103n 1 103.5n 0 104n 1 104.5n 0 105n 1 105.5n 0 106n 1 106.5n 0 
+ 107n 1 107.5n 0 108n 1 108.5n 0 109n 1 109.5n 0 110n 1 110.5n 0 111n 1 111.5n 0 112n 1 
+ 112.5n 0 113n 1 113.5n 0 114n 1 114.5n 0 115n 1 115.5n 0 116n 1 116.5n 0 117n 1 117.5n 0 
+ 118n 1 118.5n 0 119n 1 119.5n 0 120n 1 120.5n 0 121n 1 121.5n 0 122n 1 122.5n 0 123n 1 
+ 123.5n 0 124n 1 124.5n 0 125n 1 125.5n 0 126n 1 126.5n 0 127n 1 127.5n 0 128n 1 128.5n 0 
+ 129n 1 129.5n 0 130n 1 130.5n 0 131n 1 131.5n 0 132n 1 132.5n 0 133n 1 133.5n 0 134n 1 
+ 134.5n 0 135n 1 135.5n 0 136n 1 136.5n 0 137n 1 137.5n 0 138n 1 138.5n 0 139n 1 139.5n 0 
+ 140n 1 140.5n 0 141n 1 141.5n 0 142n 1 142.5n 0 143n 1 143.5n 0 144n 1 144.5n 0 145n 1 
+ 145.5n 0 146n 1 146.5n 0 147n 1 147.5n 0 148n 1 148.5n 0 149n 1 149.5n 0 150n 1 500n 0 
+ 500.1n 1 500.2n 0 500.3n 1 500.4n 0 500.5n 1 500.6n 0 500.7n 1 500.8n 0 500.9n 1 501n 0 
+ 501.1n 1 501.2n 0 1000n 0) r=0 td={t0}
rfine  BF VSS 1meg
.ends step_breakpoints_fine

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
