* vref gated by PD

.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn vbt vbc en enb sisgap_bias
xcore VSS fixed_core
bon on VSS v = min(max(({vdd} / 2 - v(PD)) / 0.1 + 0.5, 0), 1)
bvref VREF VSS v = {vref_nominal} * v(on)
.ends sisgap
