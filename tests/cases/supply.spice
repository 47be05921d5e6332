* supply current and vref set by PD

.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn en enb sisgap_bias
xcore VSS fixed_core
bon on VSS v = min(max(({vdd} / 2 - v(PD)) / 0.1 + 0.5, 0), 1)
bload VDD VSS i = {supply_on} * v(on) + {supply_off} * (1 - v(on))
bvref VREF VSS v = {vref_nominal} * v(on) + {vref_off} * (1 - v(on))
.ends sisgap
