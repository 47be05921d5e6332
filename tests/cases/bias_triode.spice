* bias current set by a triode leg, its lower unit bridged by the bias resistor

.subckt sisgap_bias vdd vss pd vbp vbn vbt vbc en enb
vrail rail vss 3.3

* triode leg, tail held so the loop voltage is known
vtail tail vss {tail_voltage}
xmtri1 tail cas_n sense vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsense sense tri2 0
xmtri3 tri2 cas_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
rbias tri2 vss {bias_resistor}
vcas_n cas_n vss 1.8

* bias device, a mirror of the leg
xmbias nbias nbias rail rail sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58
fbias nbias vss vsense {bias_mirror}

* start-up device
xmstart nstart nstart vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
bstart rail nstart i = {start_current}

* vbn carries the leg current, 1 V per uA
bvbn vbn vss v = i(vsense) * 1e6

* nodes the benches preset
vcore_n core_n vss 0.79
bcore_p core_p vss v = v(vdd) - 1.2

bvbp vbp vss v = v(vdd) - 1.2
bvbt vbt vss v = v(vdd) - {tail_vsg}
bvbc vbc vss v = v(vdd) - 1.8
ben en vss v = v(vdd) - v(pd)
benb enb vss v = v(pd)
.ends sisgap_bias
