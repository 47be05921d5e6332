* vbg relaxing from its preset with one time constant

.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn vbt vbc en enb sisgap_bias
xcore VSS fixed_core

* 10 Mohm, so the bench's 100 ohm switch holds vbg within 6 uV of vbe1 and
* its 1 Tohm off state moves the final vbg by as little
vtarget target VSS {vref_nominal}
rvbg target vbg 10meg
cvbg vbg VSS {restart_tau / 10meg}
evref VREF VSS vbg VSS 1
.ends sisgap
