* en follows PD through a fixed fraction of vdd, or stays stuck

.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn vbt vbc en_bias enb sisgap_bias
ben en VSS v = {pd_stuck} * v(VDD) + (1 - {pd_stuck}) * v(VDD) / (1 + exp((v(PD) - {pd_threshold} * v(VDD)) / 0.01))
rvref VREF VSS 1meg
.ends sisgap
