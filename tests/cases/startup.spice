* vref lagging the supply

.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn en enb sisgap_bias
xcore VSS fixed_core
bsupply up VSS v = v(VDD) / {vdd}
rup up lag 1k
clag lag VSS {start_tau / 1k}
bvref VREF VSS v = {vref_nominal} * v(lag)
.ends sisgap
