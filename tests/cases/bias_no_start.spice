* bias without its start-up device

.subckt sisgap_bias vdd vss pd vbp vbn vbt vbc en enb
vrail rail vss 3.3
xmbias nbias nbias rail rail sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58
bbias nbias vss i = {bias_current} * (1 + {bias_tc} * (temper - 27))
+ * (1 + {bias_line_up} * max(v(vdd) - {vdd}, 0) + {bias_line_down} * min(v(vdd) - {vdd}, 0))
vcore_n core_n vss 0.79
bcore_p core_p vss v = v(vdd) - 1.2
vcas_n cas_n vss 1.8
vtail tail vss 0.075
bvbp vbp vss v = v(vdd) - 1.2
bvbt vbt vss v = v(vdd) - {tail_vsg}
bvbc vbc vss v = v(vdd) - 1.8
vvbn vbn vss 0.8
ben en vss v = v(vdd) - v(pd)
benb enb vss v = v(pd)
.ends sisgap_bias
