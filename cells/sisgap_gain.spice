.subckt sisgap_gain vdd vss vbt enb err vbg

* common source, same current density as the folding diode so err matches its drain
xcs vbg err vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18.3 l=20 ad=5.31 as=5.31 pd=37.18 ps=37.18 $ 366 um2, at the current density of the folding diode
xld vbg vbt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=16 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ a tail unit on vbt, 2 uA: the stage comes up with the tails

* miller capacitor, accumulation: the gate sits above the well by vbg - err
xcc1 err vbg err err sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 600 um2 of gate, a Miller unit
xcc2 err vbg err err sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 600 um2 of gate, a Miller unit
xcc3 err vbg err err sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ third unit: 48 to 60 deg of margin, slowest crossover 177 khz

* power-down clamp
xpd vbg enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only holds vbg at vss

* wire estimate
cw1 vbg vss 20f
.ends sisgap_gain
