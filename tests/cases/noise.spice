* steady reference behind one resistor, its level set by log of the bias current

.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn vbt vbc en enb sisgap_bias
xcore VSS fixed_core

* follow vbn below 1 mHz only, so the bias leg adds no noise in band
rslow vbn slow 1
cslow slow VSS 1k

bsource source VSS v = {vref_nominal} + {vref_sensitivity} * ln(max(v(slow), 1e-3) / {leg_current_ua})
rout source VREF {source_resistor}
.ends sisgap
