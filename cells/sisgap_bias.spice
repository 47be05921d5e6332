.subckt sisgap_bias vdd vss pd vbp vbn vbt vbc en enb

* pd input
* the pd-gated pmos is long and has a series limiter, so it carries about 22 nA
* at the fast corner with pd at 0.7*vdd. the long nmos stack keeps the trip point
* near 0.43*vdd
xmpdp en pd pdlim vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdlim pdlim pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdn1 en pd pdn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdn2 pdn pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenp enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmenn enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* core mirror
* unit: three 12.75/10.5 in series, 1 uA at about 0.4 v overdrive. 400 um2 a
* unit, because its mismatch set most of the bias current's spread
xmcpa1 pa core_p mcpa_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.75 l=10.5 ad=3.6975 as=3.6975 pd=26.08 ps=26.08
xmcpa2 mcpa_1 core_p mcpa_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.75 l=10.5 ad=3.6975 as=3.6975 pd=26.08 ps=26.08
xmcpa3 mcpa_2 core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.75 l=10.5 ad=3.6975 as=3.6975 pd=26.08 ps=26.08
xmcpb1 pb core_p mcpb_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.75 l=10.5 ad=3.6975 as=3.6975 pd=26.08 ps=26.08
xmcpb2 mcpb_1 core_p mcpb_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.75 l=10.5 ad=3.6975 as=3.6975 pd=26.08 ps=26.08
xmcpb3 mcpb_2 core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.75 l=10.5 ad=3.6975 as=3.6975 pd=26.08 ps=26.08
xmcca cas_n cas_p pa vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmccb core_p cas_p pb vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmcna cas_n cas_n core_n vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmcnb core_p cas_n nb vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* weak-inversion pair, k = 8
* unit: two 48/2 in series. the l = 2 bin keeps the exponent up and the law straight
xmn11 core_n core_n n1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn12 n1_1 core_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn2a1 nb core_n n2a_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn2a2 n2a_1 core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn2b1 nb core_n n2b_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn2b2 n2b_1 core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn2c1 nb core_n n2c_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn2c2 n2c_1 core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn2d1 nb core_n n2d_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn2d2 n2d_1 core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn2e1 nb core_n n2e_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn2e2 n2e_1 core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn2f1 nb core_n n2f_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn2f2 n2f_1 core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn2g1 nb core_n n2g_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn2g2 n2g_1 core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn2h1 nb core_n n2h_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmn2h2 n2h_1 core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58

* loop resistance
* four triode units gated by the drive stack, so their threshold shift cancels
* over process. the resistor bridges the lower two units and carries about 5 % of
* the loop current
xmtri1 tail drive tri1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.95 l=4 ad=1.4355 as=1.4355 pd=10.48 ps=10.48
xmtri2 tri1 drive tri2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.95 l=4 ad=1.4355 as=1.4355 pd=10.48 ps=10.48
xmtri3 tri2 drive tri3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.95 l=4 ad=1.4355 as=1.4355 pd=10.48 ps=10.48
xmtri4 tri3 drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.95 l=4 ad=1.4355 as=1.4355 pd=10.48 ps=10.48
xr tri2 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=100
* the kit resistor has a false dc solution with hundreds of volts or more on tri2,
* which the per-point operating points of the macro found at some temperatures.
* the clamp, off in normal operation, sinks far more than the milliampere that
* state needs, so it cannot exist
xmrclamp vss vdd tri2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* triode gate drive
* a diode stack in strong inversion at the core current sets the triode overdrive
* to about 0.5 v. it grows with temperature nearly as fast as the mobility falls,
* which leaves the loop resistance rising as about t^0.55 and the current as
* about t^0.44
xmdf1 drive_feed core_p mdf_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.75 l=10.5 ad=3.6975 as=3.6975 pd=26.08 ps=26.08
xmdf2 mdf_1 core_p mdf_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.75 l=10.5 ad=3.6975 as=3.6975 pd=26.08 ps=26.08
xmdf3 mdf_2 core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.75 l=10.5 ad=3.6975 as=3.6975 pd=26.08 ps=26.08
xmdfcas drive cas_p drive_feed vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmdrive1 drive drive drive_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmdrive2 drive_1 drive drive_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmdrive3 drive_2 drive drive_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmdrive4 drive_3 drive drive_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmdrive5 drive_4 drive drive_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmdrive6 drive_5 drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38

* pmos cascode bias
* diode of an eighth of the unit's w/l at half its current, so its overdrive is
* twice the unit's and the unit keeps about its own overdrive of vds at any supply
xmcpsw cas_sw enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcpd1 cas_p cas_p cpd_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.05 l=10.5 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmcpd2 cpd_1 cas_p cas_sw vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.05 l=10.5 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xmcps cas_p vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58

* start-up
xmsud su_a su_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu1 su_b vss su_a vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu2 su_c vss su_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu3 su_d vss su_c vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu4 start vss su_d vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the chain alone charges start too slowly on a fast supply ramp, so start is
* coupled to vdd and follows the ramp
xmsucap vdd start vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsense start core_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmstart core_p start st_core vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=12 settles a 1 us ramp in 18 us at slow; shorter sends vbp further past final
xmsen st_core en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the cascode gate is pulled down too, so the cascodes conduct from the first
* moment; it has its own switch because cas_p is parked at vss in power-down
xmstartc cas_p start st_cas vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsenc st_cas en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbn branch
xmfeeda vbn_feed core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfeedb vbn_feed core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfeedcas vbn cas_p vbn_feed vdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
xmnbias vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vbp branch
* two copies of the drive stack sink 2 uA
xmsinka1 sink drive sinka_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmsinka2 sinka_1 drive sinka_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmsinka3 sinka_2 drive sinka_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmsinka4 sinka_3 drive sinka_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmsinka5 sinka_4 drive sinka_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmsinka6 sinka_5 drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmsinkb1 sink drive sinkb_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmsinkb2 sinkb_1 drive sinkb_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmsinkb3 sinkb_2 drive sinkb_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmsinkb4 sinkb_3 drive sinkb_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmsinkb5 sinkb_4 drive sinkb_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmsinkb6 sinkb_5 drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmscas vbp cas_n sink vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbias vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58

* vbt branch, 6 uA into the core's tail reference
xtsinka ta vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ xmnbias copy, 2 uA
xtsinkb ta vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ xmnbias copy, 2 uA
xtsinkc ta vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ xmnbias copy, 2 uA
xtscas vbt cas_n ta vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ three times xmscas

* vbc branch, two pmos diodes below vdd for the core's high-supply cascodes
xcsink ca vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a quarter of xmnbias, 0.5 uA
xcscas vbc cas_n ca vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcd1 cdm cdm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, near one threshold each
xcd2 vbc vbc cdm vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vbp kick
* pulls vbp down in proportion to the shortfall of a quarter-size replica against
* 95 % of its final current, and stops by itself as vbp arrives
xmkrep kick_sense vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmkref1 kick_sense drive kref_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.615 l=4 ad=0.4683 as=0.4683 pd=3.81 ps=3.81
xmkref2 kref_1 drive kref_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.615 l=4 ad=0.4683 as=0.4683 pd=3.81 ps=3.81
xmkref3 kref_2 drive kref_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.615 l=4 ad=0.4683 as=0.4683 pd=3.81 ps=3.81
xmkref4 kref_3 drive kref_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.615 l=4 ad=0.4683 as=0.4683 pd=3.81 ps=3.81
xmkref5 kref_4 drive kref_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.615 l=4 ad=0.4683 as=0.4683 pd=3.81 ps=3.81
xmkref6 kref_5 drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.615 l=4 ad=0.4683 as=0.4683 pd=3.81 ps=3.81
xmkd kick_sense kick_sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkm kick_gate kick_sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmkn kick_gate kick_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkick vbp kick_gate kick_sw vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmken kick_sw en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the bleed gives the kick a dead zone of about a quarter of the replica current,
* so that replica mismatch cannot leave the kick on once vbp has settled
xmkbl1 kick_gate vdd kbl_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkbl2 kbl_1 vdd kbl_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkbl3 kbl_2 vdd kbl_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkbl4 kbl_3 vdd kbl_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkbl5 kbl_4 vdd kbl_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkbl6 kbl_5 vdd kbl_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkbl7 kbl_6 vdd kbl_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkbl8 kbl_7 vdd kbl_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkbl9 kbl_8 vdd kbl_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkbl10 kbl_9 vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down switches
xmoffp core_p en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffbp vbp en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoffbt vbt en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoffn core_n enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffbn vbn enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffcp cas_p enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffd drive enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffk kick_gate enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sisgap_bias
