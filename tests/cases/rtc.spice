* blocks for the real top, vref set by temperature and the sheet resistance

.subckt sisgap_core vdd vss vbp vbg err
rerr err vss 1meg
.ends sisgap_core

.subckt sisgap_gain vdd vss vbp enb err vbg
bvbg vbg vss v = {vref_nominal} + {vref_slope} * (temper - 27)
+ + {sheet_weight} * ({sw_sky130_fd_pr__res_xhigh_po_rs} / {sheet_nominal} - 1)
.ends sisgap_gain

.subckt sisgap_buffer vdd vss vbp vbn enb vbg fb vref
evref vref vss vbg vss 1
.ends sisgap_buffer
