.subckt sisgap_bias vdd vss pd vbp vbn en enb

* pd input
* narrow and long first stage, because it conducts with pd at vih
xmpdp en pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow, conducts at vih
xmpdn en pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, trip point near mid-rail
xmenp enb en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rail-to-rail enb
xmenn enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rail-to-rail enb

* beta multiplier core
* bias law: the pair sits in weak inversion and its resistor is res_xhigh_po
* in series with a triode nfet, whose resistance rises with temperature, so the
* current grows about as t^0.42 and pair 1's inversion coefficient stays nearly
* steady. a plain resistor gives t^1 here, and the realised g then drifts enough
* to pull the zero-tc point down to 1.12 v
xmcpa pa core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.5 uA core unit, short for a fast core
xmcpb pb core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xmcpa
xmcca cas_n cas_p pa vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide, low vsg for headroom when cold
xmccb core_p cas_p pb vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xmcca
xmcna cas_n cas_n core_n vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode diode, holds both nmos drains at core_n
xmcnb core_p cas_n nb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xmcna
xmn1 core_n core_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, weak inversion at 0.5 uA
xmn2a nb core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ k = 8 units like xmn1
xmn2b nb core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ k = 8 units like xmn1
xmn2c nb core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ k = 8 units like xmn1
xmn2d nb core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ k = 8 units like xmn1
xmn2e nb core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ k = 8 units like xmn1
xmn2f nb core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ k = 8 units like xmn1
xmn2g nb core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ k = 8 units like xmn1
xmn2h nb core_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ k = 8 units like xmn1
xmtri tail cas_n rtri vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, about a quarter of the loop resistance
* keep the resistor's lower end on vss: with the triode below it, dc sweeps found
* the kit resistor's false operating point of hundreds of volts
xr rtri vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=36 $ length sets 2 uA at tt with the triode

* pmos cascode bias
* one always-on leg of about 60 nA sets the pmos cascode gate, so it never
* lags the core during start-up, and in power-down the gate is parked low
* the diode is a stack of four to keep the core mirror out of triode when cold
xmcpsw cpsw enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leg switch
xmcpda cpd1 cas_p cpsw vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, gate 0.3 v below the core cascodes
xmcpdb cpd2 cas_p cpd1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack with xmcpda
xmcpdc cpd3 cas_p cpd2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack with xmcpda
xmcpdd cas_p cas_p cpd3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack with xmcpda
xmclim clim vss cas_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, so the diode stack sets the leg current
xmcnsw clim en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leg switch

* core start-up
* the pull-up chain is always on and draws about 0.1 uA while the core runs
xmsud sua sua vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drops one vsg to weaken the chain
xmsu1 sub vss sua vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 80 um in total, about 0.1 uA
xmsu2 suc vss sub vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack with xmsu1
xmsu3 sud vss suc vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack with xmsu1
xmsu4 start vss sud vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack with xmsu1
xmsense start core_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ core unit, releases near 30 % of the core current
xmstart core_p start sen vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the core overshoot
xmsen sen en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cut in power-down

* vbn branch
xmfeeda fa core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 core units give 2 uA
xmfeedb fa core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 core units give 2 uA
xmfeedc fa core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 core units give 2 uA
xmfeedd fa core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 core units give 2 uA
xmfeedcas vbn cas_p fa vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 4 core cascodes
xmnbias vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference size, 2 uA

* vbp branch
xmsink sa vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xmnbias, 1:1
xmscas vbp cas_n sa vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ shields xmsink from vbp
xmbias vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ reference size, 2 uA, drives vbp

* fast settling after enable
* three more diode and sink pairs of the same sizes hang on vbp until the timer
* runs out, which cuts the time constant of the 30 pF on vbp by four
* the sink gates are let go from vbn before anything else switches, so the
* release does not disturb vbn
xmfpa fx fx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ same as xmbias
xmfpb fx fx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ same as xmbias
xmfpc fx fx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ same as xmbias
xmfna fx fgate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xmsink
xmfnb fx fgate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xmsink
xmfnc fx fgate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xmsink
xmfgon fgate fast vbn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, little charge into vbn
xmfsw fx fastb vbp vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
xmfoff fx fastd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmfgoff fgate fastdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* fast settling of vbn
* three more feed and diode pairs of the vbn branch, released by the timer
xmffeeda ffa core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 core units per pair
xmffeedb ffa core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 core units per pair
xmffeedc ffa core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 core units per pair
xmffeedd ffa core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 core units per pair
xmffeede ffa core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 core units per pair
xmffeedf ffa core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 core units per pair
xmffeedg ffa core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 core units per pair
xmffeedh ffa core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 core units per pair
xmffeedi ffa core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 core units per pair
xmffeedj ffa core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 core units per pair
xmffeedk ffa core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 core units per pair
xmffeedl ffa core_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 core units per pair
xmffsw fy fastb ffa vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
xmfda fy fy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xmnbias
xmfdb fy fy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xmnbias
xmfdc fy fy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xmnbias
xmfysw vbn fast fy vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch

* fast mode timer
xmtch timer vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1/8 of xmbias
xmtcap vss timer vss vss sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 0.5 pF, fast mode lasts about 2.5 us
xmt1p fast timer vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, slow input
xmt1n fast timer vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, slow input
xmt2p fastb fast vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the edge
xmt2n fastb fast vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the edge
xmt3p fastd fastb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the edge
xmt3n fastd fastb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the edge
xmt4p fastdb fastd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the edge
xmt4n fastdb fastd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the edge

* vbp kick
xmkrep kick vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1/8 of xmbias
xmkref kick vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2 uA, kick stops near 80 %
xmkick kd kick vbp vbp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own well, strong to the end of the swing
xmken kd en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cut in power-down

* power-down switches
xmoffp core_p en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xmoffbp vbp en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls 30 pF up in about 100 ns
xmoffn core_n enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xmoffbn vbn enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xmoffk kick enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xmoffcp cas_p enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xmofft timer enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch

.ends sisgap_bias
