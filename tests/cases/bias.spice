* bias with set read-out currents

.subckt sisgap_bias vdd vss pd vbp vbn vbt vbc en enb

* own rail, so the read-out currents stay out of i(vdd)
vrail rail vss 3.3

* bias device, a diode fed by its set current
* the line terms take the supply above and below nominal apart
xmbias nbias nbias rail rail sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58
bbias nbias vss i = {bias_current} * (1 + {bias_tc} * (temper - 27))
+ * (1 + {bias_line_up} * max(v(vdd) - {vdd}, 0) + {bias_line_down} * min(v(vdd) - {vdd}, 0))

* start-up device, a diode fed by its set current
xmstart nstart nstart vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
bstart rail nstart i = {start_current} * pow(2, (temper - 27) / {start_doubling})

* nodes the benches preset
vcore_n core_n vss 0.79
bcore_p core_p vss v = v(vdd) - 1.2
vcas_n cas_n vss 1.8
vtail tail vss 0.075

* outputs
bvbp vbp vss v = v(vdd) - 1.2
bvbt vbt vss v = v(vdd) - {tail_vsg}
bvbc vbc vss v = v(vdd) - 1.8
vvbn vbn vss 0.8
ben en vss v = v(vdd) - v(pd)
benb enb vss v = v(pd)
.ends sisgap_bias
