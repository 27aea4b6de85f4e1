TRESA fast pass: codes 0 644 1930 3213 4002 on channels 0 to 4
* ---------------------------------------------------------------------------
* fastpass.sp          Whole circuit, first fast pass after reset
* ---------------------------------------------------------------------------

.include $ROOT/netlist/tresa_array.spice
.include $ROOT/netlist/tresa_core.spice
.include $ROOT/netlist/tresa_drive.spice
.include $ROOT/netlist/tresa_demux.spice
.include $ROOT/netlist/tresa_top.spice

* Holds start at hold_start. RST_N is pulled low again for 3 us from
* rst_pause_at, whose default lies past the end of the run.
.param hold_start=0
.param rst_pause_at=1
.csparam rst_pause_at={rst_pause_at}

* ---------------------------------------------------------------------------
* Supplies, reference and clock
* ---------------------------------------------------------------------------

* The run starts from a power-up of the logic: the latches of the phase
* generator and the level shifters make the operating point ambiguous, so
* VDDL and VREF ramp in 1 us from 0 V while VDDA is up from the start, as
* with an on-chip regulator for VDDL (see the hold start). The bias settles
* within 0.2 us of the ramp's end, and RST_N is released 2 us later.
vdda   vdda 0 pwl(0 {vdd} 1u {vdd})
vddl   vddl 0 pwl(0 0 1u {vdd_logic})
vvss   vss  0 0

vref_s vref_s 0 pwl(0 0 1u 0.3)
rref   vref_s vref 1k

* ph1 while CLK is high; the first edge after reset is the fall at 3.5 us
vclk   clk_s 0 pulse(0 {vdd_logic} 0 2n 2n 498n 1u)
rclk   clk_s clk 100
vrst   rst_s 0 pwl(0 0 3.25u 0 3.252u {vdd_logic} {rst_pause_at} {vdd_logic} {rst_pause_at+2n} 0
+      {rst_pause_at+3u} 0 {rst_pause_at+3.002u} {vdd_logic})
rrst   rst_s rst_n 1k

* ---------------------------------------------------------------------------
* Pins: fast mode, channels 0 to 4 enabled
* ---------------------------------------------------------------------------

rmode  mode vss 1k
ren0 en0 vddl 1k
ren1 en1 vddl 1k
ren2 en2 vddl 1k
ren3 en3 vddl 1k
ren4 en4 vddl 1k
ren5 en5 vss 1k
ren6 en6 vss 1k
ren7 en7 vss 1k
rc0_0  code0_0  vss  1k
rc0_1  code0_1  vss  1k
rc0_2  code0_2  vss  1k
rc0_3  code0_3  vss  1k
rc0_4  code0_4  vss  1k
rc0_5  code0_5  vss  1k
rc0_6  code0_6  vss  1k
rc0_7  code0_7  vss  1k
rc0_8  code0_8  vss  1k
rc0_9  code0_9  vss  1k
rc0_10 code0_10 vss  1k
rc0_11 code0_11 vss  1k
rc1_0  code1_0  vss  1k
rc1_1  code1_1  vss  1k
rc1_2  code1_2  vddl 1k
rc1_3  code1_3  vss  1k
rc1_4  code1_4  vss  1k
rc1_5  code1_5  vss  1k
rc1_6  code1_6  vss  1k
rc1_7  code1_7  vddl 1k
rc1_8  code1_8  vss  1k
rc1_9  code1_9  vddl 1k
rc1_10 code1_10 vss  1k
rc1_11 code1_11 vss  1k
rc2_0  code2_0  vss  1k
rc2_1  code2_1  vddl 1k
rc2_2  code2_2  vss  1k
rc2_3  code2_3  vddl 1k
rc2_4  code2_4  vss  1k
rc2_5  code2_5  vss  1k
rc2_6  code2_6  vss  1k
rc2_7  code2_7  vddl 1k
rc2_8  code2_8  vddl 1k
rc2_9  code2_9  vddl 1k
rc2_10 code2_10 vddl 1k
rc2_11 code2_11 vss  1k
rc3_0  code3_0  vddl 1k
rc3_1  code3_1  vss  1k
rc3_2  code3_2  vddl 1k
rc3_3  code3_3  vddl 1k
rc3_4  code3_4  vss  1k
rc3_5  code3_5  vss  1k
rc3_6  code3_6  vss  1k
rc3_7  code3_7  vddl 1k
rc3_8  code3_8  vss  1k
rc3_9  code3_9  vss  1k
rc3_10 code3_10 vddl 1k
rc3_11 code3_11 vddl 1k
rc4_0  code4_0  vss  1k
rc4_1  code4_1  vddl 1k
rc4_2  code4_2  vss  1k
rc4_3  code4_3  vss  1k
rc4_4  code4_4  vss  1k
rc4_5  code4_5  vddl 1k
rc4_6  code4_6  vss  1k
rc4_7  code4_7  vddl 1k
rc4_8  code4_8  vddl 1k
rc4_9  code4_9  vddl 1k
rc4_10 code4_10 vddl 1k
rc4_11 code4_11 vddl 1k
rc5_0  code5_0  vss  1k
rc5_1  code5_1  vss  1k
rc5_2  code5_2  vss  1k
rc5_3  code5_3  vss  1k
rc5_4  code5_4  vss  1k
rc5_5  code5_5  vss  1k
rc5_6  code5_6  vss  1k
rc5_7  code5_7  vss  1k
rc5_8  code5_8  vss  1k
rc5_9  code5_9  vss  1k
rc5_10 code5_10 vss  1k
rc5_11 code5_11 vss  1k
rc6_0  code6_0  vss  1k
rc6_1  code6_1  vss  1k
rc6_2  code6_2  vss  1k
rc6_3  code6_3  vss  1k
rc6_4  code6_4  vss  1k
rc6_5  code6_5  vss  1k
rc6_6  code6_6  vss  1k
rc6_7  code6_7  vss  1k
rc6_8  code6_8  vss  1k
rc6_9  code6_9  vss  1k
rc6_10 code6_10 vss  1k
rc6_11 code6_11 vss  1k
rc7_0  code7_0  vss  1k
rc7_1  code7_1  vss  1k
rc7_2  code7_2  vss  1k
rc7_3  code7_3  vss  1k
rc7_4  code7_4  vss  1k
rc7_5  code7_5  vss  1k
rc7_6  code7_6  vss  1k
rc7_7  code7_7  vss  1k
rc7_8  code7_8  vss  1k
rc7_9  code7_9  vss  1k
rc7_10 code7_10 vss  1k
rc7_11 code7_11 vss  1k

xtop vdda vddl vss vref clk rst_n mode en0 en1 en2 en3 en4 en5 en6 en7 code0_0 code0_1 code0_2
+       code0_3 code0_4 code0_5 code0_6 code0_7 code0_8 code0_9 code0_10 code0_11 code1_0
+       code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8 code1_9 code1_10
+       code1_11 code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7 code2_8
+       code2_9 code2_10 code2_11 code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6
+       code3_7 code3_8 code3_9 code3_10 code3_11 code4_0 code4_1 code4_2 code4_3 code4_4
+       code4_5 code4_6 code4_7 code4_8 code4_9 code4_10 code4_11 code5_0 code5_1 code5_2
+       code5_3 code5_4 code5_5 code5_6 code5_7 code5_8 code5_9 code5_10 code5_11 code6_0
+       code6_1 code6_2 code6_3 code6_4 code6_5 code6_6 code6_7 code6_8 code6_9 code6_10
+       code6_11 code7_0 code7_1 code7_2 code7_3 code7_4 code7_5 code7_6 code7_7 code7_8
+       code7_9 code7_10 code7_11 vout0 vout1 vout2 vout3 vout4 vout5 vout6 vout7 done
+       tresa_top

* each output drives one hv gate, as a comparator input would
xload0 vss vout0 vss vss sg13_hv_nmos w=1u l=1u
xload1 vss vout1 vss vss sg13_hv_nmos w=1u l=1u
xload2 vss vout2 vss vss sg13_hv_nmos w=1u l=1u
xload3 vss vout3 vss vss sg13_hv_nmos w=1u l=1u
xload4 vss vout4 vss vss sg13_hv_nmos w=1u l=1u
xload5 vss vout5 vss vss sg13_hv_nmos w=1u l=1u
xload6 vss vout6 vss vss sg13_hv_nmos w=1u l=1u
xload7 vss vout7 vss vss sg13_hv_nmos w=1u l=1u

* ---------------------------------------------------------------------------
* Hold start
* ---------------------------------------------------------------------------

* With uic an .ic on VOUT alone is lost, because the kit's cap_cmim starts its
* inner node (1, behind the 55 mOhm series resistor) at 0 V, so both nodes
* are set. The holds keep that level only with VDDA up from the start, and
* with the gate drivers started with their gates open, as between
* two passes. A hold above 0 V is otherwise discharged through the drain
* junction of its gate PMOS into the VDDA well during a VDDA ramp, and a
* hold at 0 V is charged by the undefined level shifters during the ramp
* (64 mV at tt and 341 mV at slow_cold), so neither would start where the
* bench says.
.ic v(vout0)={hold_start} v(vout1)={hold_start} v(vout2)={hold_start} v(vout3)={hold_start} v(vout4)={hold_start} v(vout5)={hold_start} v(vout6)={hold_start} v(vout7)={hold_start}
.ic v(xtop.xdemux.xhold0.xch.1)={hold_start} v(xtop.xdemux.xhold1.xch.1)={hold_start}
.ic v(xtop.xdemux.xhold2.xch.1)={hold_start} v(xtop.xdemux.xhold3.xch.1)={hold_start}
.ic v(xtop.xdemux.xhold4.xch.1)={hold_start} v(xtop.xdemux.xhold5.xch.1)={hold_start}
.ic v(xtop.xdemux.xhold6.xch.1)={hold_start} v(xtop.xdemux.xhold7.xch.1)={hold_start}
.ic v(xtop.xdemux.xgate0.lat_b)={vdd} v(xtop.xdemux.gate0_b)={vdd}
.ic v(xtop.xdemux.xgate1.lat_b)={vdd} v(xtop.xdemux.gate1_b)={vdd}
.ic v(xtop.xdemux.xgate2.lat_b)={vdd} v(xtop.xdemux.gate2_b)={vdd}
.ic v(xtop.xdemux.xgate3.lat_b)={vdd} v(xtop.xdemux.gate3_b)={vdd}
.ic v(xtop.xdemux.xgate4.lat_b)={vdd} v(xtop.xdemux.gate4_b)={vdd}
.ic v(xtop.xdemux.xgate5.lat_b)={vdd} v(xtop.xdemux.gate5_b)={vdd}
.ic v(xtop.xdemux.xgate6.lat_b)={vdd} v(xtop.xdemux.gate6_b)={vdd}
.ic v(xtop.xdemux.xgate7.lat_b)={vdd} v(xtop.xdemux.gate7_b)={vdd}

* ---------------------------------------------------------------------------
* Step control
* ---------------------------------------------------------------------------

* Method and tolerances: gear and reltol 1e-4 from the configuration, trtol 7
* and a largest step of 1.8 ns. XSPICE would cut trtol to 1 because of the
* sequencer's bridges, which triples the run time, so xtrtol sets it back.
*
* The kit's PSP devices are compiled models, and after a failed Newton
* attempt ngspice retries them from the failed iterate, so a step that grows
* along a slow edge and then carries a standard cell's input across its
* threshold stops the run (failure log, sections 22 and 33). Each slow edge
* into a gate therefore has a probe, a d_osc that runs fast only while its
* node is near the gate's threshold. A dac_bridge that drives only a resistor
* turns each probe edge into a breakpoint, so the step is held small there,
* at every corner and in every kind of period, and is free to grow up to
* the largest step elsewhere. The probes load nothing.
*
*   clk            the 2 ns clock edge into the clock buffers, 0.1 ns apart
*                  from 0.3 to 0.7 VDDL
*   d1_b d2_b d3_b the RC delays of tresa_phase (ph1e, the ph2 gates, ph1)
*                  into their inverters, 1 ns apart from 0.4 to 0.6 VDDL
*   f_p2hn c_p2hn  the hv inverters that sense the shaped SUM-switch edge,
*                  which pass through their gain region in 5 to 25 ns, 1 ns
*                  apart from 0.1 to 0.9 VDDL, and their outputs into the
*                  gates after them (p2low, f_p2, c_p2), 0.25 ns apart from
*                  0.3 to 0.7 VDDL, since they rise about three times faster
*                  than the RC delays (1 ns there let c_p2 stop the pass from
*                  holds at 2.7 V after steps of 0.3 ns)
*
* The probes start at 1.1 us, after the supply ramps, which would otherwise
* hold every node of the phase generator in its band for a long time.
vprobe  probe_ref 0 pwl(0 -10 1.1u -10 1.102u 0)
aprobe_clk %vd(clk probe_ref)                          probe_clk osc_clock
aprobe_d1  %vd(xtop.xdrive.xphase.d1_b probe_ref)      probe_d1  osc_delay
aprobe_d2  %vd(xtop.xdrive.xphase.d2_b probe_ref)      probe_d2  osc_delay
aprobe_d3  %vd(xtop.xdrive.xphase.d3_b probe_ref)      probe_d3  osc_delay
aprobe_fs  %vd(xtop.xdrive.xphase.f_p2hn probe_ref)    probe_fs  osc_sense
aprobe_cs  %vd(xtop.xdrive.xphase.c_p2hn probe_ref)    probe_cs  osc_sense
aprobe_fg  %vd(xtop.xdrive.xphase.f_p2hn probe_ref)    probe_fg  osc_gate
aprobe_cg  %vd(xtop.xdrive.xphase.c_p2hn probe_ref)    probe_cg  osc_gate
.model osc_clock d_osc cntl_array=[-20 {0.25*vdd_logic} {0.3*vdd_logic} {0.7*vdd_logic} {0.75*vdd_logic} 20]
+      freq_array=[1e3 1e3 5e9 5e9 1e3 1e3] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
.model osc_delay d_osc cntl_array=[-20 {0.38*vdd_logic} {0.4*vdd_logic} {0.6*vdd_logic} {0.62*vdd_logic} 20]
+      freq_array=[1e3 1e3 5e8 5e8 1e3 1e3] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
.model osc_sense d_osc cntl_array=[-20 {0.05*vdd_logic} {0.1*vdd_logic} {0.9*vdd_logic} {0.95*vdd_logic} 20]
+      freq_array=[1e3 1e3 5e8 5e8 1e3 1e3] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
.model osc_gate d_osc cntl_array=[-20 {0.28*vdd_logic} {0.3*vdd_logic} {0.7*vdd_logic} {0.72*vdd_logic} 20]
+      freq_array=[1e3 1e3 2e9 2e9 1e3 1e3] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p

* Each ramp of the bridge ends at the next edge of its probe
abreak_clk [probe_clk] [break_clk] break_clock
abreak     [probe_d1 probe_d2 probe_d3 probe_fs probe_cs] [break_d1 break_d2 break_d3 break_fs break_cs] break_gate
abreak_fg  [probe_fg probe_cg] [break_fg break_cg] break_fast
.model break_clock dac_bridge out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n
.model break_fast  dac_bridge out_low=0 out_high=1 t_rise=0.25n t_fall=0.25n
.model break_gate  dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
rbreak_clk break_clk 0 1meg
rbreak_d1  break_d1  0 1meg
rbreak_d2  break_d2  0 1meg
rbreak_d3  break_d3  0 1meg
rbreak_fs  break_fs  0 1meg
rbreak_cs  break_cs  0 1meg
rbreak_fg  break_fg  0 1meg
rbreak_cg  break_cg  0 1meg

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------

.control
set num_threads=1
set xtrtol=7
save v(clk) v(rst_n) v(xtop.xdemux.gate4) v(xtop.rsth) v(xtop.sum) v(xtop.ramp) v(vdda) v(vddl) i(vdda) i(vddl)
save v(xtop.xcore.xarray_f_top) v(xtop.xcore.xarray_c_top)
save v(vout0) v(vout1) v(vout2) v(vout3) v(vout4) v(vout5) v(vout6) v(vout7) v(vref)

* A pause of RST_N moves the measured pass and the end of the run with it
let t_release = 3.25e-6
if rst_pause_at < 118e-6
  let t_release = rst_pause_at + 3e-6
end
let t_stop = 118e-6 + ceil((t_release - 3.25e-6) / 1e-6) * 1e-6
tran 1.8n $&t_stop 0 1.8n uic
rusage trantime totiter traniter tranpoints

* Holds where the pass starts, before its first dwell
let t_start = t_release + 150e-9
meas tran vout0_start_v find v(vout0) at=$&t_start
meas tran vout1_start_v find v(vout1) at=$&t_start
meas tran vout2_start_v find v(vout2) at=$&t_start
meas tran vout3_start_v find v(vout3) at=$&t_start
meas tran vout4_start_v find v(vout4) at=$&t_start
meas tran vout5_start_v find v(vout5) at=$&t_start
meas tran vout6_start_v find v(vout6) at=$&t_start
meas tran vout7_start_v find v(vout7) at=$&t_start

* Times on the switch gates, at half of their own swing
meas tran vddl_v find v(vddl) at=3u
meas tran vdda_v find v(vdda) at=3u
let half_vddl = vddl_v / 2
let half_vdda = vdda_v / 2
let td_first = t_release + 50e-9
let td_end = t_release + 750e-9
meas tran t_first when v(clk)=half_vddl fall=1 td=$&td_first
meas tran t_end when v(xtop.xdemux.gate4)=half_vdda fall=1 td=$&td_end
let cycles = (t_end - t_first) / 1e-6
print cycles

* The reset of the next pass must not close before the last gate has opened
meas tran t_reset when v(xtop.rsth)=half_vdda rise=1 td=$&t_end
let gate_reset_gap_ns = (t_reset - t_end) / 1e-9
print gate_reset_gap_ns

let supply_power = -v(vdda) * i(vdda) - v(vddl) * i(vddl)
meas tran power_w avg supply_power from=$&t_first to=$&t_end
let power_uw = power_w * 1e6
print power_uw

* Supply currents for the datasheet
meas tran idda_a avg i(vdda) from=$&t_first to=$&t_end
meas tran iddl_a avg i(vddl) from=$&t_first to=$&t_end
let vdda_current_ua = -idda_a * 1e6
let vddl_current_ua = -iddl_a * 1e6
print vdda_current_ua vddl_current_ua

* SUM excursion, and the highest top-plate level that the lv switches see,
* up to the end of the run, which takes in the reset after code 4002
meas tran sum_min_v min v(xtop.sum) from=$&t_first
meas tran sum_max_v max v(xtop.sum) from=$&t_first
meas tran vref_min_v min v(vref) from=$&t_first
meas tran vref_max_v max v(vref) from=$&t_first
meas tran top_fine_max max v(xtop.xcore.xarray_f_top) from=$&t_first
meas tran top_coarse_max max v(xtop.xcore.xarray_c_top) from=$&t_first
let lv_max_v = top_fine_max
if top_coarse_max > lv_max_v
  let lv_max_v = top_coarse_max
end
print lv_max_v

* held levels after the last gate has opened, before the next pass begins
let t_held = t_end + 500e-9
meas tran held0 find v(vout0) at=$&t_held
meas tran held1 find v(vout1) at=$&t_held
meas tran held2 find v(vout2) at=$&t_held
meas tran held3 find v(vout3) at=$&t_held
meas tran held4 find v(vout4) at=$&t_held
* zeros stand where a measure finds no level, and fastpass_post refuses them
let samples = vector(5) * 0
let samples[0] = held0
let samples[1] = held1
let samples[2] = held2
let samples[3] = held3
let samples[4] = held4
setplot new
let code = vector(5)
let code[1] = 644
let code[2] = 1930
let code[3] = 3213
let code[4] = 4002
let level = tran1.samples
setscale code
wrdata held.txt level
.endc
.end
