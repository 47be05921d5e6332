* vbg from the emitters through a realised gain that bows over temperature

.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn vbt vbc en enb sisgap_bias
xcore VSS fixed_core
bvbg vbg VSS v = v(xcore.e1) + {pair_gain} * (1 + {gain_slope} * (temper - 27) + {gain_curve} * (temper - 27) ^ 2)
+ * (v(xcore.e1) - v(xcore.e2))
evref VREF VSS vbg VSS 1
.ends sisgap
