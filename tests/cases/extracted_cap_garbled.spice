.subckt core SUM RAMP
X0 SUM RAMP cap_cmim l=4u w=4x
.ends core
