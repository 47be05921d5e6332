* loop blocks as transconductors into RC loads

* core, inverting, err resting at 1.0 V
.subckt sisgap_core vdd vss vbp vbt vbc enb vbg err
cin vbg vss {core_cin}
bcore vss err i = {core_gm} * ({vref_nominal} - v(vbg))
rcore err rest {core_r}
vrest rest vss 1.0
ccore err vss {core_c}
.ends sisgap_core

.subckt sisgap_gain vdd vss vbt enb err vbg
bgain vss vbg i = {gain_gm} * (v(err) - 1.0)
rgain vbg rest {gain_r}
vrest rest vss {vref_nominal}
cgain vbg vss {gain_c}
.ends sisgap_gain

* buffer, both stages rest at vref_nominal so vref has no offset
.subckt sisgap_buffer vdd vss vbp vbn enb vbg fb vref
cin fb vss {buffer_cin}
bfirst vss first i = {buffer_gm} * (v(vbg) - v(fb))
rfirst first vss {buffer_r}
cfirst first vss {buffer_c}
bout vss vref i = {output_gm} * v(first)
rout vref rest {output_r}
vrest rest vss {vref_nominal}
cout vref vss {output_c}
.ends sisgap_buffer
