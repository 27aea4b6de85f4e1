* steps: fine and coarse step, SUM and VREF at the SUM-switch turn-off
* ---------------------------------------------------------------------------
* steps.sp     Ten-period integrator step deck
* ---------------------------------------------------------------------------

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

* periods 0 and 1 reset, 2 to 5 fine, 6 to 9 coarse; controls change 5 ns
* after the falling edge before their period
vrst   RST_SRC    0 pwl(0 {vdd_logic} 3.505u {vdd_logic} 3.507u 0)
vfine  FINE_SRC   0 pwl(0 0 3.505u 0 3.507u {vdd_logic} 7.505u {vdd_logic} 7.507u 0)
vcoar  COARSE_SRC 0 pwl(0 0 7.505u 0 7.507u {vdd_logic})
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

* Threshold replicas: one finger of each switch device near cut-off, with its
* source at the VREF level, give the switch thresholds at the run's corner.
* The switches inside an extracted core cannot be probed by name.
vrep_s  rep_s  0 0.3
vrep_d  rep_d  0 0.35
vrep_gl rep_gl 0 0.7
vrep_gh rep_gh 0 1.0
xrep_lv rep_d rep_gl rep_s 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xrep_hv rep_d rep_gh rep_s 0 sg13_hv_nmos w=0.15u l=0.45u ng=1

* time-step control
xbp    0 step_breakpoints t0=2u

* Method and tolerances: gear from the configuration, reltol 1e-4, a largest
* step of 2 ns. The same run is repeated at reltol 1e-5, and the post script
* holds the two to each other.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ramp sum vref f_p1 f_p1e f_p2 f_p2h c_p1 c_p1e c_p2 c_p2h
save @n.xrep_lv.nsg13_lv_nmos[vth] @n.xrep_hv.nsg13_hv_nmos[vth]

let pass = 0
foreach run steps steps_tight
  if pass > 0
    option reltol=1e-5
  end
  let pass = pass + 1
  tran 0.2n 12.6u 2u 2n uic
  rusage totiter traniter tranpoints
  wrdata {$run}.txt v(ramp) v(sum) v(vref) v(f_p1) v(f_p1e) v(f_p2) v(f_p2h) v(c_p1) v(c_p1e) v(c_p2) v(c_p2h)
  + @n.xrep_lv.nsg13_lv_nmos[vth] @n.xrep_hv.nsg13_hv_nmos[vth]
end
.endc
.end
