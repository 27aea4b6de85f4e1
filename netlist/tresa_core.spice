* ---------------------------------------------------------------------------
* tresa_core.spice    Integrator core: array, C_int and OTA
* ---------------------------------------------------------------------------

.subckt tresa_core VDDA VSS VREF IB SUM RAMP OTA_OUT F_P1 F_P1E F_P2 F_P2H C_P1 C_P1E C_P2 C_P2H RSTH

xarray  VREF SUM VSS F_P1 F_P1E F_P2 F_P2H C_P1 C_P1E C_P2 C_P2H  tresa_array
xcint   SUM RAMP RSTH VSS                                              tresa_cint
xota    VDDA VSS VREF SUM OTA_OUT IB                                   tresa_ota

* VREF decoupling, 1.35 pF
* Without it the 1 kOhm VREF node took every switch edge alone, and a ramp run
* stopped there with a time step too small.
xcdec   VREF VSS cap_cmim w=30e-6 l=30e-6

* estimated wire loads
cw_sum   SUM   VSS 30f
cw_ramp  RAMP  VSS 60f
cw_vref  VREF  VSS 40f
cw_rsth  RSTH  VSS 20f
cw_ib    IB    VSS 20f

.ends tresa_core
