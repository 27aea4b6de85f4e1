* droop: hold droop and pedestal
* ---------------------------------------------------------------------------
* droop.sp             Hold droop and pedestal against level
* ---------------------------------------------------------------------------

* ---- supplies ----
VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}

* ---- channel select ----
* The select is low from 0.1 us to 2.1 us, so the inverter closes every gate for two periods.
VSEL sel_src 0 PWL(0 {vdd_logic} 100n {vdd_logic} 101n 0 2100n 0 2101n {vdd_logic})
RSEL sel_src sel 100
XSEL sel_n sel vddl 0 sg13g2_inv_1

* ---- low hold: parked at 0.3 V, ramp then goes to 2.7 V ----
VRLOW ramp_low_src 0 PWL(0 0.3 2500n 0.3 2510n 2.7)
RRLOW ramp_low_src ramp_low 1k
XGLOW sel_n vddl 0 g_low gb_low vddl vdda 0 tresa_gate
XHLOW ramp_low vout_low g_low gb_low vdda 0 tresa_hold

* ---- high hold: parked at 2.7 V, ramp then goes to 0.3 V ----
VRHIGH ramp_high_src 0 PWL(0 2.7 2500n 2.7 2510n 0.3)
RRHIGH ramp_high_src ramp_high 1k
XGHIGH sel_n vddl 0 g_high gb_high vddl vdda 0 tresa_gate
XHHIGH ramp_high vout_high g_high gb_high vdda 0 tresa_hold

* ---- middle hold: pedestal only ----
VRMID ramp_mid_src 0 1.5
RRMID ramp_mid_src ramp_mid 1k
XGMID sel_n vddl 0 g_mid gb_mid vddl vdda 0 tresa_gate
XHMID ramp_mid vout_mid g_mid gb_mid vdda 0 tresa_hold

* ---- worst starts: each hold begins at the far end ----
.ic v(vout_low)=2.7 v(vout_high)=0.3 v(vout_mid)=0.3

.control
set num_threads=1
save vdda vout_low vout_high vout_mid ramp_low ramp_high ramp_mid g_low
tran 0.1n 4110u 0 200n

* ---- start levels ----
meas tran low_ic_v  find v(vout_low)  at=1n
meas tran mid_ic_v  find v(vout_mid)  at=1n
meas tran high_ic_v find v(vout_high) at=1n

* ---- gate timing ----
meas tran vdda_v  find v(vdda) at=10n
let half_a = vdda_v / 2
meas tran t_close when v(g_low)=half_a rise=1
meas tran t_open  when v(g_low)=half_a fall=1
let t_before = t_open - 20n
let t_after  = t_open + 100n

* ---- pedestal ----
let lsb = 0.3 / 512
meas tran low_before  find v(vout_low)  at=t_before
meas tran low_after   find v(vout_low)  at=t_after
meas tran low_ramp    find v(ramp_low)  at=t_before
meas tran mid_after   find v(vout_mid)  at=t_after
meas tran mid_ramp    find v(ramp_mid)  at=t_before
meas tran high_before find v(vout_high) at=t_before
meas tran high_after  find v(vout_high) at=t_after
meas tran high_ramp   find v(ramp_high) at=t_before
let pedestal_0v3_lsb = (low_after - low_ramp) / lsb
let pedestal_1v5_lsb = (mid_after - mid_ramp) / lsb
let pedestal_2v7_lsb = (high_after - high_ramp) / lsb
let settle_low_lsb   = (low_before - low_ramp) / lsb
let settle_high_lsb  = (high_before - high_ramp) / lsb

* ---- droop after the ramp has settled at the far end ----
let t_start = 3u
let t_600   = t_start + 600u
let t_4ms   = t_start + 4.1m
meas tran low_start  find v(vout_low)  at=t_start
meas tran low_600    find v(vout_low)  at=t_600
meas tran low_4ms    find v(vout_low)  at=t_4ms
meas tran high_start find v(vout_high) at=t_start
meas tran high_600   find v(vout_high) at=t_600
meas tran high_4ms   find v(vout_high) at=t_4ms
let low_lsb      = (low_600 - low_start) / lsb
let high_lsb     = (high_600 - high_start) / lsb
let low_4ms_lsb  = (low_4ms - low_start) / lsb
let high_4ms_lsb = (high_4ms - high_start) / lsb

print pedestal_0v3_lsb pedestal_1v5_lsb pedestal_2v7_lsb settle_low_lsb settle_high_lsb
print low_lsb high_lsb low_4ms_lsb high_4ms_lsb
.endc
.end
