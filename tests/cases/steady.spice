* steady reference behind one resistor, deaf to PD

.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn vbt vbc en enb sisgap_bias
xcore VSS fixed_core
vsource source VSS {vref_nominal}
rout source VREF {source_resistor}
evbg vbg VSS source VSS 1
.ends sisgap
