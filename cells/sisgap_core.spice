.subckt sisgap_core vdd vss vbp vbt vbc enb vbg err

* pnp pair, 1 : 8 units
* eight separate instances, so that each draws its own mismatch
xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one unit at 1 uA
xq2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight units, each its own mismatch draw
xq2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight units, each its own mismatch draw
xq2c vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight units, each its own mismatch draw
xq2d vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight units, each its own mismatch draw
xq2e vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight units, each its own mismatch draw
xq2f vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight units, each its own mismatch draw
xq2g vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight units, each its own mismatch draw
xq2h vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight units, each its own mismatch draw

* pnp sources, 8 : 1 units of 0.125 uA
* unit: three W=9 L=16 in series, 0.2 V overdrive, 432 um2 for a 0.6 % unit sigma
xs1a1 s1a1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1a2 s1a2 vbp s1a1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1a3 e1 vbp s1a2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1b1 s1b1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1b2 s1b2 vbp s1b1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1b3 e1 vbp s1b2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1c1 s1c1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1c2 s1c2 vbp s1c1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1c3 e1 vbp s1c2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1d1 s1d1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1d2 s1d2 vbp s1d1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1d3 e1 vbp s1d2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1e1 s1e1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1e2 s1e2 vbp s1e1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1e3 e1 vbp s1e2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1f1 s1f1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1f2 s1f2 vbp s1f1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1f3 e1 vbp s1f2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1g1 s1g1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1g2 s1g2 vbp s1g1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1g3 e1 vbp s1g2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1h1 s1h1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1h2 s1h2 vbp s1h1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs1h3 e1 vbp s1h2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, eight feed e1
xs21 s21 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, the one that feeds e2
xs22 s22 vbp s21 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, the one that feeds e2
xs23 e2 vbp s22 vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a third of a 0.125 uA unit, the one that feeds e2

* tails, k = 2 from repeated 2 uA units on their own gate line
* vbt runs the units near 0.1 V overdrive, which pair 2's tail needs at cold (3.0 V, sf, -40 C)
xt1 t1u vbt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=16 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 2560 um2, k sigma about 0.45 %
xt2a t2u vbt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=16 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ as xt1
xt2b t2u vbt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=16 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ as xt1

* pair 1's tail drain held at pair 2's source
* so that both tails starve together on a slow supply ramp and k stays equal to m
* the gate is on e1 like pair 2's on side, with the same current density
xt1ca s1 e1 t1c1 t1 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2 uA against about 3 uA in W=8 on pair 2's on side
xt1cb t1c1 e1 t1 t1 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack with xt1ca

* tail reference
* three tail units whose drain sits where the tails' drains sit, diode connected
* below a copy of the series device, so the tails follow the bias current
* whatever vdd does to their drain-source voltage (long 5 V pmos lose 2.5 to 5 %/V)
xtra ru vbt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=16 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ tail unit
xtrb ru vbt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=16 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ tail unit
xtrc ru vbt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=16 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ tail unit; 6 uA slews vbt fast enough for wake-up
xtrsa vbt e1 trs1 r sky130_fd_pr__pfet_g5v0d10v5 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ three times xt1ca
xtrsb trs1 e1 r r sky130_fd_pr__pfet_g5v0d10v5 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ stack with xtrsa

* cascodes for the high supply
* their gate sits two pmos diodes below vdd, so they are in triode at 3.0 V and
* take over the drain matching above about 3.3 V, where the reference's series
* device leaves saturation
xk1 t1 vbc t1u vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, a few mV in triode
xk2 s2 vbc t2u vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ twice xk1 for 4 uA
xkr r vbc ru vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ three times xk1 for 6 uA

* pair 1, wells on the common source
* wider than the square law asks, to lower V1 and with it pair 2's overdrive; 928 um2 a device
xm1a la e2 s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=58.0 l=16 ad=16.82 as=16.82 pd=116.58 ps=116.58 $ 928 um2, wide for a low V1
xm1b lb e1 s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=58.0 l=16 ad=16.82 as=16.82 pd=116.58 ps=116.58 $ 928 um2, wide for a low V1

* pair 2, wells on the common source
* w/l 0.27 sets the realised G with pair 1; longer than one bin, so two in series
xm2a1 m2a vbg s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of an 8/30 stack, w/l 0.27
xm2a2 fold vbg m2a s2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of an 8/30 stack, w/l 0.27
xm2b1 m2b e1 s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of an 8/30 stack, w/l 0.27
xm2b2 err e1 m2b s2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of an 8/30 stack, w/l 0.27

* pair 1 loads
* unit: three W=22 L=20 in series, 0.25 V overdrive at 1 uA, 1320 um2 for a 0.25 % ratio sigma
xla1 la1 la vss vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ a third of a load unit, 1320 um2 a unit
xla2 la2 la la1 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ a third of a load unit, 1320 um2 a unit
xla3 la la la2 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ a third of a load unit, 1320 um2 a unit
xlb1 lb1 lb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ a third of a load unit, 1320 um2 a unit
xlb2 lb2 lb lb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ a third of a load unit, 1320 um2 a unit
xlb3 lb lb lb2 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ a third of a load unit, 1320 um2 a unit

* m mirror, m = k = 2 load units a side
xma11 ma11 la vss vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ a third of a copied load unit, m = 2
xma12 ma12 la ma11 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ a third of a copied load unit, m = 2
xma13 err la ma12 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ a third of a copied load unit, m = 2
xma21 ma21 la vss vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ a third of a copied load unit, m = 2
xma22 ma22 la ma21 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ a third of a copied load unit, m = 2
xma23 err la ma22 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ a third of a copied load unit, m = 2
xmb11 mb11 lb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ a third of a copied load unit, m = 2
xmb12 mb12 lb mb11 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ a third of a copied load unit, m = 2
xmb13 fold lb mb12 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ a third of a copied load unit, m = 2
xmb21 mb21 lb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ a third of a copied load unit, m = 2
xmb22 mb22 lb mb21 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ a third of a copied load unit, m = 2
xmb23 fold lb mb22 vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ a third of a copied load unit, m = 2

* folding sources, 2 uA into each side of the summing pair
* two series pairs of 2 uA units, 3072 um2 a side for a 0.23 % sigma
xcf1 cf1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 1 uA series pair, 48/32 against xmbias 48/16 at 2 uA
xcf2 fold vbp cf1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 1 uA series pair, 48/32 against xmbias 48/16 at 2 uA
xcf3 cf3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 1 uA series pair, 48/32 against xmbias 48/16 at 2 uA
xcf4 fold vbp cf3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 1 uA series pair, 48/32 against xmbias 48/16 at 2 uA
xce1 ce1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 1 uA series pair, 48/32 against xmbias 48/16 at 2 uA
xce2 err vbp ce1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 1 uA series pair, 48/32 against xmbias 48/16 at 2 uA
xce3 ce3 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 1 uA series pair, 48/32 against xmbias 48/16 at 2 uA
xce4 err vbp ce3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 1 uA series pair, 48/32 against xmbias 48/16 at 2 uA

* folding mirror, 330 um2 a device: its pole must sit well above the loop's crossover
xfd1 fd1 fold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ half of a 330 um2 stack, 1:1 mirror
xfd2 fold fold fd1 vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ half of a 330 um2 stack, 1:1 mirror
xfo1 fo1 fold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ half of a 330 um2 stack, 1:1 mirror
xfo2 err fold fo1 vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ half of a 330 um2 stack, 1:1 mirror

* load-node assist
* matched 0.6 uA into both load nodes, always on. it cancels at the summing
* pair as long as m times it stays below the folding current
xaa1 aa1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=29 l=16 ad=8.41 as=8.41 pd=58.58 ps=58.58 $ two in series, w/l 0.9 of the 3 that carries 2 uA: 0.6 uA
xaa2 la vbp aa1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=29 l=16 ad=8.41 as=8.41 pd=58.58 ps=58.58 $ 928 um2 a side keeps the pair within 0.4 %
xab1 ab1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=29 l=16 ad=8.41 as=8.41 pd=58.58 ps=58.58 $ two in series, w/l 0.9 of the 3 that carries 2 uA: 0.6 uA
xab2 lb vbp ab1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=29 l=16 ad=8.41 as=8.41 pd=58.58 ps=58.58 $ 928 um2 a side keeps the pair within 0.4 %

* load-node equaliser for wake-up
* the load nodes are shorted until la passes the level that one load unit
* reaches at about 1.0 uA. that lies between the assist alone (0.6 uA) and
* the shorted level with the tails on (1.6 uA), so the core leaves the short
* only when pair 1's current has arrived, and lb then falls to its final value
* instead of trailing la. the short cannot hold: at the shorted level the
* detector releases it
xdld det vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 50 nA from vbp
xdet1 det1 la vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load unit scaled by 1/11
xdet2 det2 la det1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack with xdet1
xdet3 det la det2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack with xdet1
xeq la det lb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kohm when on

* power-down discharge of the load nodes
* a PD pulse shorter than their decay would otherwise leave them charged, and
* the detector would let the core restart without the short
xpla la enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, discharges the load node in power-down
xplb lb enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, discharges the load node in power-down

.ends sisgap_core
