.subckt sisgap_core vdd vss vbp vbg err

* pnp pair, 1 : 8 units, eight separate instances so that each draws its own mismatch
xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* pnp sources, 8 : 1 units of 0.125 uA
* unit: three W=9 L=16 in series, 0.2 V overdrive, 432 um2 for a 0.6 % unit sigma
xs1a1 s1a1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1a2 s1a2 vbp s1a1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1a3 e1 vbp s1a2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1b1 s1b1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1b2 s1b2 vbp s1b1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1b3 e1 vbp s1b2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1c1 s1c1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1c2 s1c2 vbp s1c1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1c3 e1 vbp s1c2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1d1 s1d1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1d2 s1d2 vbp s1d1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1d3 e1 vbp s1d2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1e1 s1e1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1e2 s1e2 vbp s1e1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1e3 e1 vbp s1e2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1f1 s1f1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1f2 s1f2 vbp s1f1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1f3 e1 vbp s1f2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1g1 s1g1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1g2 s1g2 vbp s1g1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1g3 e1 vbp s1g2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1h1 s1h1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1h2 s1h2 vbp s1h1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs1h3 e1 vbp s1h2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs21 s21 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs22 s22 vbp s21 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs23 e2 vbp s22 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58

* tails, k = 2 from repeated 2 uA units at 0.2 V overdrive, 768 um2 each
xt1 s1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58
xt2a s2 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58
xt2b s2 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58

* pair 1, wells on the common source
* w/l 2.75 sets the realised G for zero tc at typical; 704 um2 for offset
xm1a la e2 s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=44 l=16 ad=12.76 as=12.76 pd=88.58 ps=88.58
xm1b lb e1 s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=44 l=16 ad=12.76 as=12.76 pd=88.58 ps=88.58

* pair 2, wells on the common source
* w/l 0.23 puts V2 near 0.7 V; longer than one bin, so two in series
xm2a1 m2a vbg s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=7 l=15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm2a2 fold vbg m2a s2 sky130_fd_pr__pfet_g5v0d10v5 w=7 l=15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm2b1 m2b e1 s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=7 l=15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm2b2 err e1 m2b s2 sky130_fd_pr__pfet_g5v0d10v5 w=7 l=15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* pair 1 loads
* unit: three W=22 L=20 in series, 0.25 V overdrive at 1 uA, 1320 um2 for a 0.25 % ratio sigma
xla1 la1 la vss vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xla2 la2 la la1 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xla3 la la la2 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xlb1 lb1 lb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xlb2 lb2 lb lb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xlb3 lb lb lb2 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58

* m mirror, m = k = 2 load units a side
xma11 ma11 la vss vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xma12 ma12 la ma11 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xma13 err la ma12 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xma21 ma21 la vss vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xma22 ma22 la ma21 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xma23 err la ma22 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xmb11 mb11 lb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xmb12 mb12 lb mb11 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xmb13 fold lb mb12 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xmb21 mb21 lb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xmb22 mb22 lb mb21 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xmb23 fold lb mb22 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58

* folding sources, 2 uA into each side of the summing pair
* two series pairs of 2 uA units, 3072 um2 a side for a 0.23 % sigma
xcf1 cf1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcf2 fold vbp cf1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcf3 cf3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcf4 fold vbp cf3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58
xce1 ce1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58
xce2 err vbp ce1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58
xce3 ce3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58
xce4 err vbp ce3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58

* folding mirror, 330 um2 a device: its pole must sit well above the loop's crossover
xfd1 fd1 fold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=15 ad=3.19 as=3.19 pd=22.58 ps=22.58
xfd2 fold fold fd1 vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=15 ad=3.19 as=3.19 pd=22.58 ps=22.58
xfo1 fo1 fold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=15 ad=3.19 as=3.19 pd=22.58 ps=22.58
xfo2 err fold fo1 vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=15 ad=3.19 as=3.19 pd=22.58 ps=22.58

* wake-up assist
* matched 0.6 uA into both load nodes, always on. it raises the off-side
* load current fourfold, so lb settles fast after power-down, and it cancels
* at the summing pair as long as m times it stays below the folding current
xaa1 aa1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=29 l=16 ad=8.41 as=8.41 pd=58.58 ps=58.58 $ two in series, w/l 0.9 of the 3 that carries 2 uA: 0.6 uA
xaa2 la vbp aa1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=29 l=16 ad=8.41 as=8.41 pd=58.58 ps=58.58 $ 928 um2 a side keeps the pair within 0.4 %
xab1 ab1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=29 l=16 ad=8.41 as=8.41 pd=58.58 ps=58.58 $ two in series, w/l 0.9 of the 3 that carries 2 uA: 0.6 uA
xab2 lb vbp ab1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=29 l=16 ad=8.41 as=8.41 pd=58.58 ps=58.58 $ 928 um2 a side keeps the pair within 0.4 %

* wire estimate
cw1 e1 vss 20f
cw2 e2 vss 20f
cw3 la vss 30f
cw4 lb vss 30f
cw5 fold vss 20f
cw6 err vss 20f
cw7 s1 vss 10f
cw8 s2 vss 10f
.ends sisgap_core
