* core nodes at set voltages, where the benches' probe devices read them

.subckt fixed_core vss
* tail drains, set below the supply
bt1u t1u vss v = {vdd} - {tail1_vsd} - {tail_drift} * (temper - 27)
bt2u t2u vss v = {vdd} - {tail2_vsd} - {tail_drift} * (temper - 27)

* pair 1, common source and load nodes
vs1 s1 vss {pair_s1}
vla la vss {pair_la}
vlb lb vss {pair_lb}

* emitters, vbe1 bowed and delta vbe straight over temperature
be1 e1 vss v = {pair_e1} + {e1_slope} * (temper - 27) + {e1_curve} * (temper - 27) ^ 2
be2 e2 vss v = {pair_e2} + {e1_slope} * (temper - 27) + {e1_curve} * (temper - 27) ^ 2 - {dvbe_slope} * (temper - 27)
.ends fixed_core
