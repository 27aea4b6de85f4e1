* three C_int units, one flipped and one of another size, input units and dummies
.subckt core SUM RAMP VSS
X0 SUM RAMP cap_cmim l=4u w=4u
X1 xarray_c_top xarray_c_bot cap_cmim l=4u w=4u
X2 SUM RAMP cap_cmim l=4u
+ w=4u
X3 xarray_c_top xarray_c_bot cap_cmim l=4u w=4u
X4 RAMP SUM cap_cmim l=4u w=4u
X5 SUM RAMP cap_cmim l=4u w=4u
X6 SUM RAMP cap_cmim l=4u w=5u
X7 xarray_f_top xarray_f_bot cap_cmim l=4u w=4u
X8 VSS VSS cap_cmim l=4u w=4u
X9 VSS VSS cap_cmim l=4u w=4u
C0 SUM RAMP 1.1f
.ends core
