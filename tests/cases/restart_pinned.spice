* vbg pinned a set offset from vbe1

.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn vbt vbc en enb sisgap_bias
xcore VSS fixed_core
bvbg vbg VSS v = v(xcore.e1) + {pin_offset}
evref VREF VSS vbg VSS 1
.ends sisgap
