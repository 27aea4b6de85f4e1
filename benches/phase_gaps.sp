* phase_gaps: non-overlap gaps on the switch gates
* ---------------------------------------------------------------------------
* phase_gaps.sp    Non-overlap gaps measured on the switch gates
* ---------------------------------------------------------------------------

.include $ROOT/netlist/tresa_array.spice
.include $ROOT/netlist/tresa_core.spice
.include $ROOT/netlist/tresa_drive.spice

* supplies and reference, ramped from 0 V so that the run starts with uic
vdda   VDDA 0 pwl(0 0 100n {vdd})
vddl   VDDL 0 pwl(0 0 100n {vdd_logic})
vref   VREF_SRC 0 0.3
rref   VREF_SRC VREF 1k

* clock, first rising edge at 0.5 us
vclk   CLK_SRC 0 pulse(0 {vdd_logic} 0.5u 1n 1n 499n 1u)
rclk   CLK_SRC CLK 100

* controls change 5 ns after each falling edge: reset, then fine and coarse in turn
vrst   RST_SRC    0 pwl(0 {vdd_logic} 1.005u {vdd_logic} 1.007u 0)
vfine  FINE_SRC   0 pwl(0 0 1.005u 0 1.007u {vdd_logic} 2.005u {vdd_logic} 2.007u 0
+                       3.005u 0 3.007u {vdd_logic} 4.005u {vdd_logic} 4.007u 0)
vcoar  COARSE_SRC 0 pwl(0 0 2.005u 0 2.007u {vdd_logic} 3.005u {vdd_logic} 3.007u 0
+                       4.005u 0 4.007u {vdd_logic} 5.005u {vdd_logic} 5.007u 0)
rrst   RST_SRC    RST    100
rfine  FINE_SRC   FINE   100
rcoar  COARSE_SRC COARSE 100

* phase generator and switch-gate drivers
xdrive CLK FINE COARSE RST LATCH F_P1 F_P1E F_P2 F_P2H C_P1 C_P1E C_P2 C_P2H RSTH VDDL VDDA 0 tresa_drive
* the eight select latches of the demultiplexer, as their gate capacitance
clatch LATCH 0 60f

* core and its bias as the gate load
xcore  VDDA 0 VREF IB SUM RAMP F_P1 F_P1E F_P2 F_P2H C_P1 C_P1E C_P2 C_P2H RSTH tresa_core
xbias  VDDA 0 IB tresa_bias

.control
set num_threads=1
save vdda vddl f_p1 f_p1e f_p2 f_p2h c_p1 c_p1e c_p2 c_p2h clk ramp sum rsth
tran 0.5n 5.6u 0 20n uic

meas tran vddl_v find v(vddl) at=0.4u
meas tran vdda_v find v(vdda) at=0.4u
let lv = vddl_v / 2
let hv = vdda_v / 2

* coarse gear steps in period 2 (CLK falls at 3.0 us), fine in period 3 (4.0 us)
let t0 = 2.9u
foreach gear c f
  meas tran p1e_fall when v({$gear}_p1e)=$&lv fall=1 td=$&t0
  meas tran p1_fall  when v({$gear}_p1)=$&lv  fall=1 td=$&t0
  meas tran p2_rise  when v({$gear}_p2)=$&lv  rise=1 td=$&t0
  meas tran p2h_rise when v({$gear}_p2h)=$&hv rise=1 td=$&t0
  meas tran p2_fall  when v({$gear}_p2)=$&lv  fall=1 td=$&t0
  meas tran p2h_fall when v({$gear}_p2h)=$&hv fall=1 td=$&t0
  meas tran p1_rise  when v({$gear}_p1)=$&lv  rise=1 td=$&t0
  meas tran p1e_rise when v({$gear}_p1e)=$&lv rise=1 td=$&t0
  let gap_p1_p2_ns = (min(p2_rise, p2h_rise) - max(p1_fall, p1e_fall)) * 1e9
  let gap_p2_p1_ns = (min(p1_rise, p1e_rise) - max(p2_fall, p2h_fall)) * 1e9
  let p1e_lead_ns = (p1_fall - p1e_fall) * 1e9
  echo "gap_p1_p2_ns = $&gap_p1_p2_ns"
  echo "gap_p2_p1_ns = $&gap_p2_p1_ns"
  echo "p1e_lead_ns = $&p1e_lead_ns"
  let t0 = t0 + 1u
end
.endc
.end
