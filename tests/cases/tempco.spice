* vref quadratic in temperature, with jumps between neighbouring points

.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn vbt vbc en enb sisgap_bias
xcore VSS fixed_core

* each jump lifts every point above its temperature
bvref VREF VSS v = {vref_nominal} + {vref_slope} * (temper - 27) + {vref_curve} * (temper - 27) ^ 2
+ + {jump} * u(temper - {jump_temp}) + {second_jump} * u(temper - {second_jump_temp})

* vbg leaves vref at single points of the sweep
bvbg vbg VSS v = v(VREF) + {gap} * u(2.5 - abs(temper - {gap_temp}))
+ + {second_gap} * u(2.5 - abs(temper - {second_gap_temp}))
.ends sisgap
