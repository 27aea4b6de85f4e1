* ls_delay: level shifter delay into a coarse gear's edge shaper
* ---------------------------------------------------------------------------
* ls_delay.sp          Level shifter delay into a coarse edge shaper
* ---------------------------------------------------------------------------

* ---- supplies ----
VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}

* ---- 1.2 V driver ----
VCLK clk_src 0 PULSE(0 {vdd_logic} 100n 1n 1n 499n 1000n)
RCLK clk_src clk 100
XDRV in clk vddl 0 sg13g2_inv_1

* ---- device under test ----
XLS in out vddl vdda 0 tresa_ls

* ---- loads ----
* OUT drives the edge shaper of the coarse SUM switches, which drives the
* 64 hv gates of 0.15u x 0.45u, the sense inverter of tresa_phase and the
* wire of that line.
XEDGE  out p2h vdda 0 tresa_edge
VSW    sw 0 0.3
XGATES sw p2h sw 0 sg13_hv_nmos w=9.6u l=0.45u ng=64
XSENSEN 0 p2h 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XSENSEP vddl p2h vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1

* ---- estimated wire loads ----
CWIRE  out 0 5f
CWIREP p2h 0 20f

.control
set num_threads=1
save in out p2h vdda vddl i(VDDA)
tran 20p 2100n

* ---- levels from the supplies ----
meas tran vdda_v find v(vdda) at=10n
meas tran vddl_v find v(vddl) at=10n
let half_a = vdda_v / 2
let half_l = vddl_v / 2
let low_a = 0.1 * vdda_v
let high_a = 0.9 * vdda_v

* ---- delays and edges ----
meas tran t_in_fall   when v(in)=half_l   fall=1
meas tran t_in_rise   when v(in)=half_l   rise=1
meas tran t_out_fall  when v(out)=half_a  fall=1
meas tran t_out_rise  when v(out)=half_a  rise=1
meas tran rise10      when v(out)=low_a   rise=1
meas tran rise90      when v(out)=high_a  rise=1
meas tran fall90      when v(out)=high_a  fall=1
meas tran fall10      when v(out)=low_a   fall=1
let ls_rise_delay_ns  = (t_out_rise - t_in_rise) * 1e9
let ls_fall_delay_ns  = (t_out_fall - t_in_fall) * 1e9
let ls_rise_edge_ns   = (rise90 - rise10) * 1e9
let ls_fall_edge_ns   = (fall10 - fall90) * 1e9

* ---- settled supply current ----
meas tran idle_a avg i(VDDA) from=1900n to=2000n
let ls_idle_pa = -idle_a * 1e12

print ls_rise_delay_ns ls_fall_delay_ns ls_rise_edge_ns ls_fall_edge_ns
print ls_idle_pa
.endc
.end
