* supply ripple through one pole

.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn vbt vbc en enb sisgap_bias
xcore VSS fixed_core
bripple ripple VSS v = v(VDD) - {vdd}
rripple ripple lag 1k
clag lag VSS {1 / (2 * 3.141592653589793 * 1e3 * ripple_pole)}
bvref VREF VSS v = {vref_nominal} + {ripple_gain} * v(lag)
.ends sisgap
