* supply current and vref set by PD

.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn vbt vbc en enb sisgap_bias
xcore VSS fixed_core

* enable, switching where PD crosses the threshold's fraction of vdd
bon on VSS v = min(max(({pd_threshold} * {vdd} - v(PD)) / 0.1 + 0.5, 0), 1)

* powered down, current and vref go linearly from their PD = vdd values to those at 0.7 vdd
bvih vih VSS v = ({vdd} - v(PD)) / (0.3 * {vdd})
bload VDD VSS i = {supply_on} * v(on) + ({supply_off} + ({supply_vih} - {supply_off}) * v(vih)) * (1 - v(on))
bvref VREF VSS v = {vref_nominal} * v(on) + ({vref_off} + ({vref_vih} - {vref_off}) * v(vih)) * (1 - v(on))
.ends sisgap
