* core with set emitters and nothing else

.subckt sisgap_core vdd vss vbp vbt vbc enb vbg err
be1 e1 vss v = {pair_e1}
be2 e2 vss v = {pair_e2}
rerr err vss 1meg
.ends sisgap_core
