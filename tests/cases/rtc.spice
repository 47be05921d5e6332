* blocks for the real top, vref set by temperature and the sheet resistance

.subckt sisgap_core vdd vss vbp vbt vbc enb vbg err
rerr err vss 1meg
.ends sisgap_core

* a jump lifts every point above its temperature
.subckt sisgap_gain vdd vss vbt enb err vbg
bvbg vbg vss v = {vref_nominal} + {vref_slope} * (temper - 27)
+ + {sheet_weight} * ({sw_sky130_fd_pr__res_xhigh_po_rs} / {sheet_nominal} - 1)
+ + {jump} * u(temper - {jump_temp}) + {second_jump} * u(temper - {second_jump_temp})
+ + {gap} * u(2.5 - abs(temper - {gap_temp})) + {second_gap} * u(2.5 - abs(temper - {second_gap_temp}))
.ends sisgap_gain

* the gaps ride on vbg alone, so the buffer takes them off again
.subckt sisgap_buffer vdd vss vbp vbn enb vbg fb vref
bvref vref vss v = v(vbg) - {gap} * u(2.5 - abs(temper - {gap_temp}))
+ - {second_gap} * u(2.5 - abs(temper - {second_gap_temp}))
.ends sisgap_buffer
