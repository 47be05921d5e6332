.subckt sisgap_bias vdd vss pd vbp vbn vbt vbc en enb

* pd input
* the pd-gated pmos is long and has a series limiter, so it carries about 22 nA
* at the fast corner with pd at 0.7*vdd. the long nmos stack keeps the trip point
* at 0.44*vdd at tt
xmpdp en pd pdlim vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 22 nA at fast with pd at 0.7*vdd
xmpdlim pdlim pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series limiter of xmpdp
xmpdn1 en pd pdn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long stack, trip point at 0.44*vdd at tt
xmpdn2 pdn pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long stack, trip point at 0.44*vdd at tt
xmenp enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static logic, pmos doubled for its lower mobility
xmenn enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, smallest 5 v device

* core mirror
* unit: three 12.75/10.5 in series, 1 uA at about 0.4 v overdrive. 400 um2 a
* unit, because its mismatch set most of the bias current's spread
xmcpa1 pa core_p mcpa_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.75 l=10.5 ad=3.6975 as=3.6975 pd=26.08 ps=26.08 $ a third of a 1 uA mirror unit, 400 um2 a unit
xmcpa2 mcpa_1 core_p mcpa_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.75 l=10.5 ad=3.6975 as=3.6975 pd=26.08 ps=26.08 $ a third of a 1 uA mirror unit, 400 um2 a unit
xmcpa3 mcpa_2 core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.75 l=10.5 ad=3.6975 as=3.6975 pd=26.08 ps=26.08 $ a third of a 1 uA mirror unit, 400 um2 a unit
xmcpb1 pb core_p mcpb_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.75 l=10.5 ad=3.6975 as=3.6975 pd=26.08 ps=26.08 $ a third of a 1 uA mirror unit, 400 um2 a unit
xmcpb2 mcpb_1 core_p mcpb_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.75 l=10.5 ad=3.6975 as=3.6975 pd=26.08 ps=26.08 $ a third of a 1 uA mirror unit, 400 um2 a unit
xmcpb3 mcpb_2 core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.75 l=10.5 ad=3.6975 as=3.6975 pd=26.08 ps=26.08 $ a third of a 1 uA mirror unit, 400 um2 a unit
xmcca cas_n cas_p pa vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ wide cascode, little headroom
xmccb core_p cas_p pb vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ wide cascode, little headroom
xmcna cas_n cas_n core_n vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide and short cascode, little headroom
xmcnb core_p cas_n nb vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide and short cascode, little headroom

* weak-inversion pair, k = 8
* unit: two 48/2 in series. the l = 2 bin keeps the exponent up and the law straight
xmn11 core_n core_n n1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 48/2 unit
xmn12 n1_1 core_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 48/2 unit
xmn2a1 nb core_n n2a_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 48/2 unit
xmn2a2 n2a_1 core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 48/2 unit
xmn2b1 nb core_n n2b_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 48/2 unit
xmn2b2 n2b_1 core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 48/2 unit
xmn2c1 nb core_n n2c_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 48/2 unit
xmn2c2 n2c_1 core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 48/2 unit
xmn2d1 nb core_n n2d_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 48/2 unit
xmn2d2 n2d_1 core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 48/2 unit
xmn2e1 nb core_n n2e_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 48/2 unit
xmn2e2 n2e_1 core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 48/2 unit
xmn2f1 nb core_n n2f_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 48/2 unit
xmn2f2 n2f_1 core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 48/2 unit
xmn2g1 nb core_n n2g_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 48/2 unit
xmn2g2 n2g_1 core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 48/2 unit
xmn2h1 nb core_n n2h_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 48/2 unit
xmn2h2 n2h_1 core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ half of a 48/2 unit

* loop resistance
* four triode units gated by the drive stack, so their threshold shift cancels
* over process. the resistor bridges the lower two units and carries about 5 % of
* the loop current
xmtri1 tail drive tri1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.95 l=4 ad=1.4355 as=1.4355 pd=10.48 ps=10.48 $ one of four triode units of the loop resistance
xmtri2 tri1 drive tri2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.95 l=4 ad=1.4355 as=1.4355 pd=10.48 ps=10.48 $ one of four triode units of the loop resistance
xmtri3 tri2 drive tri3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.95 l=4 ad=1.4355 as=1.4355 pd=10.48 ps=10.48 $ one of four triode units of the loop resistance
xmtri4 tri3 drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.95 l=4 ad=1.4355 as=1.4355 pd=10.48 ps=10.48 $ one of four triode units of the loop resistance
xr tri2 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=100 $ the kit's narrowest, about 5 % of the loop current
* the kit resistor has a false dc solution with hundreds of volts or more on tri2,
* which the per-point operating points of the macro found at some temperatures.
* the clamp, off in normal operation, sinks far more than the milliampere that
* state needs, so it cannot exist
xmrclamp vss vdd tri2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off in operation

* triode gate drive
* a diode stack in strong inversion at the core current sets the triode overdrive
* to about 0.5 v. it grows with temperature nearly as fast as the mobility falls,
* which leaves the loop resistance rising as about t^0.55 and the current as
* about t^0.44
xmdf1 drive_feed core_p mdf_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.75 l=10.5 ad=3.6975 as=3.6975 pd=26.08 ps=26.08 $ a third of a mirror unit, 1 uA into the drive stack
xmdf2 mdf_1 core_p mdf_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.75 l=10.5 ad=3.6975 as=3.6975 pd=26.08 ps=26.08 $ a third of a mirror unit, 1 uA into the drive stack
xmdf3 mdf_2 core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12.75 l=10.5 ad=3.6975 as=3.6975 pd=26.08 ps=26.08 $ a third of a mirror unit, 1 uA into the drive stack
xmdfcas drive cas_p drive_feed vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as xmcca
xmdrive1 drive drive drive_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ one of six in series, about 0.5 v of triode overdrive at 1 uA
xmdrive2 drive_1 drive drive_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ one of six in series, about 0.5 v of triode overdrive at 1 uA
xmdrive3 drive_2 drive drive_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ one of six in series, about 0.5 v of triode overdrive at 1 uA
xmdrive4 drive_3 drive drive_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ one of six in series, about 0.5 v of triode overdrive at 1 uA
xmdrive5 drive_4 drive drive_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ one of six in series, about 0.5 v of triode overdrive at 1 uA
xmdrive6 drive_5 drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ one of six in series, about 0.5 v of triode overdrive at 1 uA

* pmos cascode bias
* diode of an eighth of the unit's w/l at half its current, so its overdrive is
* twice the unit's and the unit keeps about its own overdrive of vds at any supply
xmcpsw cas_sw enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static switch, small
xmcpd1 cas_p cas_p cpd_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.05 l=10.5 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ half of a diode at an eighth of the unit's w/l
xmcpd2 cpd_1 cas_p cas_sw vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.05 l=10.5 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ half of a diode at an eighth of the unit's w/l
xmcps cas_p vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a quarter of xmnbias, 0.5 uA

* start-up
xmsud su_a su_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small diode at the top of the pull-up chain
xmsu1 su_b vss su_a vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of four long devices, a weak pull-up
xmsu2 su_c vss su_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of four long devices, a weak pull-up
xmsu3 su_d vss su_c vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of four long devices, a weak pull-up
xmsu4 start vss su_d vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of four long devices, a weak pull-up
* the chain alone charges start too slowly on a fast supply ramp, so start is
* coupled to vdd and follows the ramp
xmsucap vdd start vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 128 um2 of gate, start near 2.1 v at the end of a 1 us ramp at cold
* start is reset to vdd in power-down, so that the leg injects after a PD pulse
* of 100 ns or longer. the chain alone took about 8 us to lift it after a short pulse
xmsureset start en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static switch, small
* the sense device releases start while core_n is still below its final value.
* a later release overshoots the bias current, vbt undershoots, and after a
* short PD pulse, with the emitters still charged, VREF followed it 5 % high
xmsense start core_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide and short, turns on well below core_n's final value
xmstart core_p start st_core vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=12 settles a 1 us ramp in 17.8 us at slow; shorter overshoots the bias after a PD pulse
xmsen st_core en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static switch, small
* the cascode gate is pulled down too, so the cascodes conduct from the first
* moment; it has its own switch because cas_p is parked at vss in power-down
xmstartc cas_p start st_cas vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak like xmstart
xmsenc st_cas en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static switch, small

* vbn branch
xmfeeda vbn_feed core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ with its twin, 2 uA into xmnbias
xmfeedb vbn_feed core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ with its twin, 2 uA into xmnbias
xmfeedcas vbn cas_p vbn_feed vdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ twice xmcca for 2 uA
xmnbias vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA reference of every nmos sink on vbn

* vbp branch
* two copies of the drive stack sink 2 uA
xmsinka1 sink drive sinka_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ copy of a drive stack device, 1 uA a stack
xmsinka2 sinka_1 drive sinka_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ copy of a drive stack device, 1 uA a stack
xmsinka3 sinka_2 drive sinka_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ copy of a drive stack device, 1 uA a stack
xmsinka4 sinka_3 drive sinka_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ copy of a drive stack device, 1 uA a stack
xmsinka5 sinka_4 drive sinka_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ copy of a drive stack device, 1 uA a stack
xmsinka6 sinka_5 drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ copy of a drive stack device, 1 uA a stack
xmsinkb1 sink drive sinkb_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ copy of a drive stack device, 1 uA a stack
xmsinkb2 sinkb_1 drive sinkb_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ copy of a drive stack device, 1 uA a stack
xmsinkb3 sinkb_2 drive sinkb_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ copy of a drive stack device, 1 uA a stack
xmsinkb4 sinkb_3 drive sinkb_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ copy of a drive stack device, 1 uA a stack
xmsinkb5 sinkb_4 drive sinkb_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ copy of a drive stack device, 1 uA a stack
xmsinkb6 sinkb_5 drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ copy of a drive stack device, 1 uA a stack
xmscas vbp cas_n sink vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide and short cascode, little headroom
xmbias vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 2 uA reference of every pmos unit on vbp

* vbt branch, 6 uA into the core's tail reference
xtsinka ta vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ xmnbias copy, 2 uA
xtsinkb ta vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ xmnbias copy, 2 uA
xtsinkc ta vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ xmnbias copy, 2 uA
xtscas vbt cas_n ta vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ three times xmscas

* vbc branch, two pmos diodes below vdd for the core's high-supply cascodes
xcsink ca vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a quarter of xmnbias, 0.5 uA
xcscas vbc cas_n ca vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ a quarter of xmscas for 0.5 uA
xcd1 cdm cdm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, near one threshold each
xcd2 vbc vbc cdm vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xcd1

* vbp kick
* pulls vbp down in proportion to the shortfall of a quarter-size replica against
* 95 % of its final current, and stops by itself as vbp arrives
xmkrep kick_sense vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ a quarter of xmbias, 0.5 uA
xmkref1 kick_sense drive kref_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.615 l=4 ad=0.4683 as=0.4683 pd=3.81 ps=3.81 $ 0.475 of a drive stack, 95 % of the replica current
xmkref2 kref_1 drive kref_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.615 l=4 ad=0.4683 as=0.4683 pd=3.81 ps=3.81 $ 0.475 of a drive stack, 95 % of the replica current
xmkref3 kref_2 drive kref_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.615 l=4 ad=0.4683 as=0.4683 pd=3.81 ps=3.81 $ 0.475 of a drive stack, 95 % of the replica current
xmkref4 kref_3 drive kref_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.615 l=4 ad=0.4683 as=0.4683 pd=3.81 ps=3.81 $ 0.475 of a drive stack, 95 % of the replica current
xmkref5 kref_4 drive kref_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.615 l=4 ad=0.4683 as=0.4683 pd=3.81 ps=3.81 $ 0.475 of a drive stack, 95 % of the replica current
xmkref6 kref_5 drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.615 l=4 ad=0.4683 as=0.4683 pd=3.81 ps=3.81 $ 0.475 of a drive stack, 95 % of the replica current
xmkd kick_sense kick_sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode that takes the shortfall
xmkm kick_gate kick_sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three times xmkd for gain
xmkn kick_gate kick_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode load of xmkm
xmkick vbp kick_gate kick_sw vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide and short, a strong pull on vbp
xmken kick_sw en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short switch, little headroom
* the bleed gives the kick a dead zone of about a quarter of the replica current,
* so that replica mismatch cannot leave the kick on once vbp has settled
xmkbl1 kick_gate vdd kbl_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten long devices of the bleed
xmkbl2 kbl_1 vdd kbl_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten long devices of the bleed
xmkbl3 kbl_2 vdd kbl_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten long devices of the bleed
xmkbl4 kbl_3 vdd kbl_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten long devices of the bleed
xmkbl5 kbl_4 vdd kbl_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten long devices of the bleed
xmkbl6 kbl_5 vdd kbl_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten long devices of the bleed
xmkbl7 kbl_6 vdd kbl_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten long devices of the bleed
xmkbl8 kbl_7 vdd kbl_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten long devices of the bleed
xmkbl9 kbl_8 vdd kbl_9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten long devices of the bleed
xmkbl10 kbl_9 vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one of ten long devices of the bleed

* power-down switches
xmoffp core_p en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static switch, small
xmoffbp vbp en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, empties vbp's gate load within a 100 ns pulse
xmoffbt vbt en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, empties vbt's gate load within a 100 ns pulse
xmoffn core_n enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static switch, small
xmoffbn vbn enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static switch, small
xmoffcp cas_p enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static switch, small
xmoffd drive enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static switch, small
xmoffk kick_gate enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static switch, small

.ends sisgap_bias
