* steady reference behind one resistor, deaf to PD

.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn en enb sisgap_bias
xcore VSS fixed_core
vsource source VSS {vref_nominal}
rout source VREF {source_resistor}
.ends sisgap
