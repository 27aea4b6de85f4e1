* steps: fine and coarse step, SUM and VREF at the SUM-switch turn-off
* ---------------------------------------------------------------------------
* steps.sp     Ten-period integrator step deck
* ---------------------------------------------------------------------------

.include $ROOT/netlist/tresa_array.spice
.include $ROOT/netlist/tresa_core.spice
.include $ROOT/netlist/tresa_drive.spice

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
xcore  VDDA 0 VREF IB SUM RAMP F_P1 F_P1E F_P2 F_P2H C_P1 C_P1E C_P2 C_P2H RSTH tresa_core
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

* Time-step control. The kit's PSP devices are compiled models, and ngspice
* does not recover from one failed Newton attempt on them, which a fast edge
* after a long quiet stretch causes. This source drives only a resistor and
* puts a breakpoint every 2 ns for 320 ns after each rising clock edge (the
* shaped SUM-switch edge, the bottom switch and ph1 follow it, later at
* slow_cold) and for 64 ns after each falling one.
vbp    BP 0 pwl(0n 0 2n 1 4n 0 6n 1 8n 0 10n 1 12n 0 14n 1 16n 0 18n 1 20n 0 22n 1 24n 0 26n 1 28n 
+ 0 30n 1 32n 0 34n 1 36n 0 38n 1 40n 0 42n 1 44n 0 46n 1 48n 0 50n 1 52n 0 54n 1 56n 0 58n 1 60n 0 
+ 62n 1 64n 0 66n 1 68n 0 70n 1 72n 0 74n 1 76n 0 78n 1 80n 0 82n 1 84n 0 86n 1 88n 0 90n 1 92n 0 
+ 94n 1 96n 0 98n 1 100n 0 102n 1 104n 0 106n 1 108n 0 110n 1 112n 0 114n 1 116n 0 118n 1 120n 0 
+ 122n 1 124n 0 126n 1 128n 0 130n 1 132n 0 134n 1 136n 0 138n 1 140n 0 142n 1 144n 0 146n 1 148n 0 
+ 150n 1 152n 0 154n 1 156n 0 158n 1 160n 0 162n 1 164n 0 166n 1 168n 0 170n 1 172n 0 174n 1 176n 0 
+ 178n 1 180n 0 182n 1 184n 0 186n 1 188n 0 190n 1 192n 0 194n 1 196n 0 198n 1 200n 0 202n 1 204n 0 
+ 206n 1 208n 0 210n 1 212n 0 214n 1 216n 0 218n 1 220n 0 222n 1 224n 0 226n 1 228n 0 230n 1 232n 0 
+ 234n 1 236n 0 238n 1 240n 0 242n 1 244n 0 246n 1 248n 0 250n 1 252n 0 254n 1 256n 0 258n 1 260n 0 
+ 262n 1 264n 0 266n 1 268n 0 270n 1 272n 0 274n 1 276n 0 278n 1 280n 0 282n 1 284n 0 286n 1 288n 0 
+ 290n 1 292n 0 294n 1 296n 0 298n 1 300n 0 302n 1 304n 0 306n 1 308n 0 310n 1 312n 0 314n 1 316n 0 
+ 318n 1 320n 0 500n 0 502n 1 504n 0 506n 1 508n 0 510n 1 512n 0 514n 1 516n 0 518n 1 520n 0 522n 1 
+ 524n 0 526n 1 528n 0 530n 1 532n 0 534n 1 536n 0 538n 1 540n 0 542n 1 544n 0 546n 1 548n 0 550n 1 
+ 552n 0 554n 1 556n 0 558n 1 560n 0 562n 1 564n 0 1000n 0) r=0 td=2u
rbp    BP 0 1meg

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
