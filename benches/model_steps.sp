model_steps: reset level, coarse and fine steps for the model
* ---------------------------------------------------------------------------
* model_steps.sp       Twelve-period integrator step deck of the model
* ---------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/tresa_drive.spice
.include $ROOT/benches/breakpoints.spice

* supplies and reference, ramped from 0 V so that the run starts with uic
vdda   VDDA 0 pwl(0 0 100n {vdd})
vddl   VDDL 0 pwl(0 0 100n {vdd_logic})
vref   VREF_SRC 0 0.3
rref   VREF_SRC VREF 1k

* clock, period k starts at the rising edge at 2 us + k us
vclk   CLK_SRC 0 pulse(0 {vdd_logic} 2u 2n 2n 498n 1u)
rclk   CLK_SRC CLK 100

* Periods 0 and 1 reset, 2 and 3 idle as in a dwell, 4 to 7 coarse, 8 to 11
* fine. Controls change 5 ns after the falling edge before their period, as
* the sequencer's do.
vrst   RST_SRC    0 pwl(0 {vdd_logic} 3.505u {vdd_logic} 3.507u 0)
vcoar  COARSE_SRC 0 pwl(0 0 5.505u 0 5.507u {vdd_logic} 9.505u {vdd_logic} 9.507u 0)
vfine  FINE_SRC   0 pwl(0 0 9.505u 0 9.507u {vdd_logic} 13.505u {vdd_logic} 13.507u 0)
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

* the eight holds of the demultiplexer, every gate open
xhold0 RAMP VOUT0 0 VDDA VDDA 0 tresa_hold
xhold1 RAMP VOUT1 0 VDDA VDDA 0 tresa_hold
xhold2 RAMP VOUT2 0 VDDA VDDA 0 tresa_hold
xhold3 RAMP VOUT3 0 VDDA VDDA 0 tresa_hold
xhold4 RAMP VOUT4 0 VDDA VDDA 0 tresa_hold
xhold5 RAMP VOUT5 0 VDDA VDDA 0 tresa_hold
xhold6 RAMP VOUT6 0 VDDA VDDA 0 tresa_hold
xhold7 RAMP VOUT7 0 VDDA VDDA 0 tresa_hold
cw_demux RAMP 0 100f

* time-step control of the fast pass
xbp    0 step_breakpoints t0=2u

* Method and tolerances as in the fast pass: gear, reltol 1e-4, a largest
* step of 2 ns and the same breakpoints, so that both runs integrate a step
* alike.
.control
set num_threads=1
set wr_singlescale
save ramp
tran 2n 14.6u 0 2n uic
rusage totiter traniter tranpoints
wrdata model_steps.txt v(ramp)
.endc
.end
