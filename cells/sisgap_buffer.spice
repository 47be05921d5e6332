.subckt sisgap_buffer vdd vss vbp vbn enb vbg fb vref

* pmos input pair, wells on the tail
xptail ptail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ reference copy, 2 ua
xpplus fold_plus vbg ptail ptail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 200 um2 for offset
xpminus fold_minus fb ptail ptail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 200 um2 for offset

* nmos input pair
* the pmos tail runs out of headroom above about 1.5 v at the cold corner,
* so this pair carries the range from about 0.9 v up to 1.6 v and beyond
xntail ntail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xmnbias, 2 ua
xnplus first vbg ntail vss sky130_fd_pr__nfet_g5v0d10v5 w=14 l=14.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 203 um2 for offset
xnminus diode fb ntail vss sky130_fd_pr__nfet_g5v0d10v5 w=14 l=14.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 203 um2 for offset

* pmos pair folded into the load
xfold_plus fold_plus fold_plus vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 ua fold diode, long for matching
xfold_plus_copy cas_diode fold_plus vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy, drain held at 0.28 v by xcas_diode
xfold_minus fold_minus fold_minus vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 ua fold diode, long for matching
xfold_minus_copy cas_first fold_minus vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy, drain held at 0.28 v by xcas_first

* fold cascodes
xcas_first first cas_gate cas_first vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide and short, vdsat 0.05 v
xcas_diode diode cas_gate cas_diode vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide and short, vdsat 0.05 v
xcas_source cas_gate vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.5 ua
xcas_bias cas_gate cas_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the copies near 0.3 v

* load mirror, cascoded from vbp
* first sits up to 0.3 v above diode because the drive runs at a quarter of
* the load's current density. the cascodes keep that difference from becoming
* a systematic offset, which otherwise drifts 0.2 mv over temperature
xload_diode load_diode diode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=12 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 2 ua, long for matching
xload_first load_first diode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=12 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 2 ua, long for matching
xload_cas_diode diode vbp load_diode load_diode sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ short, vdsat 0.07 v
xload_cas_first first vbp load_first load_first sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ short, vdsat 0.07 v

* output stage
* the pmos drive is the only path that raises vref, and it conducts only
* when the first stage pulls first down. the sinks hold vref low until then
xdrive1 vref first drive_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 ua, w/l four times the load's
xdrive2 vref first drive_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 ua, w/l four times the load's
xdrive3 vref first drive_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 ua, w/l four times the load's
xdrive4 vref first drive_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 ua, w/l four times the load's
xenable drive_source sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ off until the bias runs
xsink1 vref vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ xmnbias w/l, 2 ua
xsink2 vref vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ xmnbias w/l, 2 ua
xsink3 vref vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ xmnbias w/l, 2 ua
xsink4 vref vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ xmnbias w/l, 2 ua

* miller compensation
* accumulation capacitors, gate on the first side. the nulling device also
* sits on the first side with its gate at vss, so its value does not move
* with vref; it runs from about 40 kohm at fast to 75 kohm at cold
xcomp1 vref miller vref vref sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 1 pf
xcomp2 vref miller vref vref sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 1 pf
xcomp3 vref miller vref vref sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 1 pf
xcomp4 vref miller vref vref sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 1 pf
xcomp5 vref miller vref vref sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 1 pf
xnulling miller vss first first sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nulling resistor, about 50 kohm at tt

* supply feedthrough cancellation
* first follows vdd, so the miller capacitors draw a current at the supply
* frequency that the first stage would have to supply. the same capacitance
* from vdd into cas_first delivers it instead; without it the buffer alone
* rejects only 56 db at 1 khz
xsupply1 cas_first vdd cas_first cas_first sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xcomp1
xsupply2 cas_first vdd cas_first cas_first sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xcomp2
xsupply3 cas_first vdd cas_first cas_first sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xcomp3
xsupply4 cas_first vdd cas_first cas_first sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xcomp4
xsupply5 cas_first vdd cas_first cas_first sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xcomp5

* power-down and bias detection
* sense is high in power-down and whenever vbn is down, for instance during
* a supply ramp with pd low. it then turns the drive off, holds first at vdd
* and vref at vss. on a 1 us ramp the miller capacitors would otherwise hold
* first near vref and turn the drive fully on. sense falls once vbn is up
xinv_p en enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, smallest 5 v device
xinv_n en enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, smallest 5 v device
xsense_pd sense en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast response to pd
xsense_cap vdd sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lifts sense with a fast supply ramp
xsense_vbn sense vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ releases sense once vbn is up
xclamp_cancel cas_first sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drains what a supply ramp couples in
xready_p ready sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, smallest 5 v device
xready_n ready sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, smallest 5 v device
xclamp_first first ready vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, holds first at vdd in power-down
xclamp_vref vref sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ discharges 10 pf in well under 1 us

* wire estimates
cptail ptail vss 10f
cntail ntail vss 10f
cdiode diode vss 10f
cfirst first vss 15f
ccas cas_first vss 10f
cmiller miller vss 10f
cvref vref vss 20f

.ends
