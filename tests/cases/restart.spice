* vbg relaxing from its preset with one time constant

.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn en enb sisgap_bias
xcore VSS fixed_core
vtarget target VSS {vref_nominal}
rvbg target vbg 1meg
cvbg vbg VSS {restart_tau / 1meg}
evref VREF VSS vbg VSS 1
.ends sisgap
