TRESA fast pass: codes 0 644 1930 3213 4002 on channels 0 to 4
* ---------------------------------------------------------------------------
* fastpass.sp          Whole circuit, first fast pass after reset
* ---------------------------------------------------------------------------

.include $ROOT/netlist/tresa_array.spice
.include $ROOT/netlist/tresa_core.spice
.include $ROOT/netlist/tresa_drive.spice
.include $ROOT/benches/breakpoints.spice
.include $ROOT/netlist/tresa_demux.spice
.include $ROOT/netlist/tresa_top.spice

.param hold_start=0

* ---------------------------------------------------------------------------
* Supplies, reference and clock
* ---------------------------------------------------------------------------

* The run starts from a power-up: the latches of the phase generator and the
* level shifters make the operating point ambiguous, so the supplies ramp in
* 1 us from 0 V. The bias settles within 0.2 us of the ramp's end, and RST_N
* is released 2 us later.
vdda   vdda 0 pwl(0 0 1u {vdd})
vddl   vddl 0 pwl(0 0 1u {vdd_logic})
vvss   vss  0 0

vref_s vref_s 0 pwl(0 0 1u 0.3)
rref   vref_s vref 1k

* ph1 while CLK is high; the first edge after reset is the fall at 3.5 us
vclk   clk_s 0 pulse(0 {vdd_logic} 0 2n 2n 498n 1u)
rclk   clk_s clk 100
vrst   rst_s 0 pwl(0 0 3.25u 0 3.252u {vdd_logic})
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

.ic v(vout0)={hold_start} v(vout1)={hold_start} v(vout2)={hold_start} v(vout3)={hold_start} v(vout4)={hold_start} v(vout5)={hold_start} v(vout6)={hold_start} v(vout7)={hold_start}

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------

* Method and tolerances: gear and reltol 1e-4 from the configuration, trtol 7,
* a largest step of 1.8 ns, and breakpoints near the clock edges. 20 ns
* stopped the run at tt where ph1e rose, and 2 ns at slow_cold (failure log,
* sections 19 and 30). XSPICE would
* cut trtol to 1 because of the sequencer's bridges, which triples the run
* time, so xtrtol sets it back.
xbp    0 step_breakpoints t0=0

.control
set num_threads=1
set xtrtol=7
save v(clk) v(rst_n) v(xtop.xdemux.gate4) v(xtop.rsth) v(xtop.sum) v(xtop.ramp) v(vdda) v(vddl) i(vdda) i(vddl)
save v(xtop.xcore.xarray_f_top) v(xtop.xcore.xarray_c_top)
save v(vout0) v(vout1) v(vout2) v(vout3) v(vout4) v(vref)
tran 1.8n 118u 0 1.8n uic
rusage trantime totiter traniter tranpoints

* Times on the switch gates, at half of their own swing
meas tran vddl_v find v(vddl) at=3u
meas tran vdda_v find v(vdda) at=3u
let half_vddl = vddl_v / 2
let half_vdda = vdda_v / 2
meas tran t_first when v(clk)=half_vddl fall=1 td=3.3u
meas tran t_end when v(xtop.xdemux.gate4)=half_vdda fall=1 td=4u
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
