* vref lagging the supply

.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn vbt vbc en enb sisgap_bias
xcore VSS fixed_core
bsupply up VSS v = v(VDD) / {vdd}
rup up lag 1k
clag lag VSS {start_tau / 1k}

* step is -1 for a plain lag, positive to overshoot by that fraction of the lag's error
bfollow follow VSS v = {vref_nominal} * (v(up) + {start_step} * (v(up) - v(lag)))

* glitch to a set level while vdd is between two values, 20 mV edges
bglitch glitch VSS v = {glitch_level} * min(max((v(VDD) - {glitch_from}) / 0.02, 0), 1)
+ * min(max(({glitch_to} - v(VDD)) / 0.02, 0), 1)
bvref VREF VSS v = max(v(follow), v(glitch))

* the buffer's input, here equal to vref
evbg vbg VSS VREF VSS 1
.ends sisgap
