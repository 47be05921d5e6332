* vref quadratic in temperature

.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn en enb sisgap_bias
xcore VSS fixed_core
bvref VREF VSS v = {vref_nominal} + {vref_slope} * (temper - 27) + {vref_curve} * (temper - 27) ^ 2
.ends sisgap
