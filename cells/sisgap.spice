.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn vbt vbc en enb sisgap_bias
xcore VDD VSS vbp vbt vbc enb vbg err sisgap_core
xgain VDD VSS vbt enb err vbg sisgap_gain
xbuf VDD VSS vbp vbn enb vbg VREF VREF sisgap_buffer
.ends sisgap
