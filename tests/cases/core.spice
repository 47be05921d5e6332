* core tails and pair 1 at set voltages

.subckt fixed_core vss
vrail rail vss 3.3
vgate gate vss {3.3 - tail_vsg}

* tails, drains held below the rail
xt1 s1 gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58
xt2a s2 gate rail rail sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58
bs1 s1 vss v = 3.3 - {tail1_vsd} - {tail_drift} * (temper - 27)
bs2 s2 vss v = 3.3 - {tail2_vsd} - {tail_drift} * (temper - 27)

* pair 1, gates on the emitters
xm1a la e2 s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=44 l=16 ad=12.76 as=12.76 pd=88.58 ps=88.58
xm1b lb e1 s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=44 l=16 ad=12.76 as=12.76 pd=88.58 ps=88.58
vla la vss {pair_la}
vlb lb vss {pair_lb}

* emitters, vbe1 bowed and delta vbe straight over temperature
be1 e1 vss v = {pair_e1} + {e1_slope} * (temper - 27) + {e1_curve} * (temper - 27) ^ 2
be2 e2 vss v = {pair_e2} + {e1_slope} * (temper - 27) + {e1_curve} * (temper - 27) ^ 2 - {dvbe_slope} * (temper - 27)
.ends fixed_core
