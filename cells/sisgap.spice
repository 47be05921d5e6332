.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn en enb sisgap_bias
xcore VDD VSS vbp vbg err sisgap_core
xgain VDD VSS vbp enb err vbg sisgap_gain
xbuf VDD VSS vbp vbn enb vbg VREF VREF sisgap_buffer
.ends sisgap
