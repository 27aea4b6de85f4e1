model_ota: SUM level, SUM leakage and C_int against the RAMP level
* ---------------------------------------------------------------------------
* model_ota.sp         Integrator core at DC, every switch open
* ---------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdda   VDDA 0 {vdd}
vref   VREF_SRC 0 0.3
rref   VREF_SRC VREF 1k

* switch gates as in ph1 of a period that does not step, reset open
vf1    NF1  0 {vdd_logic}
vf1e   NF1E 0 {vdd_logic}
vf2    NF2  0 0
vf2h   NF2H 0 0
vc1    NC1  0 {vdd_logic}
vc1e   NC1E 0 {vdd_logic}
vc2    NC2  0 0
vc2h   NC2H 0 0
vrst   NRST 0 0
rf1    NF1  F_P1  100
rf1e   NF1E F_P1E 100
rf2    NF2  F_P2  100
rf2h   NF2H F_P2H 100
rc1    NC1  C_P1  100
rc1e   NC1E C_P1E 100
rc2    NC2  C_P2  100
rc2h   NC2H C_P2H 100
rrst   NRST RSTH  100

xcore  VDDA 0 VREF IB SUM RAMP RAMP F_P1 F_P1E F_P2 F_P2H C_P1 C_P1E C_P2 C_P2H RSTH tresa_core
xbias  VDDA 0 IB tresa_bias
cw_demux RAMP 0 200f

* C_int leaves SUM without a DC path. A DC source in series with a 1 GH
* inductor closes the loop at DC only and sets RAMP less SUM exactly, and the
* current through it is the leakage into SUM with the sign reversed.
vlevel RAMP FB dc 1.2
lfb    FB SUM 1g

* A 1 A current into SUM at 1 kHz, where the loop gain is high and the
* inductor is open, moves RAMP by 1 / (2 pi f C_int)
iprobe 0 SUM dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
option reltol=1e-6 vntol=1e-9 abstol=1e-14
* RAMP less SUM from -0.05 V to VDDA less 0.2 V in 5 mV steps. The top would
* need RAMP at VDDA + 0.1 V, so the sweep always runs past the OTA's output
* range, which model_figures.loop_end finds.
op
let sweep_top = v(vdda) - 0.2
dc vlevel -0.05 $&sweep_top 0.005
wrdata model_ota_dc.txt v(ramp) v(sum) v(vref) i(vlevel)
ac lin 1 1k 1k
let cint_f = 1 / (2 * pi * 1e3 * mag(v(ramp)))
print cint_f
.endc
.end
