* one time constant from PD low

.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn en enb sisgap_bias
xcore VSS fixed_core

* enable, switching within 0.3 ns of PD crossing vdd/2
bon on VSS v = min(max(({vdd} / 2 - v(PD)) / 0.1 + 0.5, 0), 1)
ron on lag 1k
clag lag VSS {wake_tau / 1k}

* step is -1 for a plain rise, positive for an overshoot of that fraction
* floor is what vref shows while PD is high
bvref VREF VSS v = {vref_nominal} * (v(on) + {wake_step} * (v(on) - v(lag))) + {wake_floor} * (1 - v(on))
.ends sisgap
