* one time constant from PD low

.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn vbt vbc en enb sisgap_bias
xcore VSS fixed_core

* enable, switching within 0.3 ns of PD crossing vdd/2
bon on VSS v = min(max(({vdd} / 2 - v(PD)) / 0.1 + 0.5, 0), 1)
ron on lag 1k
clag lag VSS {wake_tau / 1k}

* disturbances set in time: a bump with 50 ns edges, and a creep
bdisturb disturb VSS v = {disturb} * min(max((time - {disturb_from}) / 50n, 0), 1)
+ * min(max(({disturb_to} - time) / 50n, 0), 1) + {creep} * max(time - {creep_from}, 0)

* step is -1 for a plain rise, positive for an overshoot of that fraction
* floor is what vref shows while PD is high
bvref VREF VSS v = {vref_nominal} * (v(on) + {wake_step} * (v(on) - v(lag))) + {wake_floor} * (1 - v(on))
+ + v(disturb)

* core output, a set fraction below vref, so its peak is told apart from vref's
evbg vbg VSS VREF VSS {vbg_fraction}
.ends sisgap
