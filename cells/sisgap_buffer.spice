.subckt sisgap_buffer vdd vss vbp vbn enb vbg fb vref

* tail from vbp
xtail1 tail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ reference copy, 2 ua
xtail2 tail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ reference copy, 2 ua

* input pair
* the wells sit on the tail node, not on vdd, because body effect would eat
* the tail's headroom at the cold corner (0.25 v left over vdsat there)
xinplus first vbg tail tail sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 768 um2 for offset
xinminus diode fb tail tail sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 768 um2 for offset

* mirror load
xmirror_diode diode diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ moderate inversion, 160 um2
xmirror_out first diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ moderate inversion, 160 um2

* output stage
xdrive1 vref first vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same w/l as the mirror, 2 ua each
xdrive2 vref first vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same w/l as the mirror, 2 ua each
xdrive3 vref first vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same w/l as the mirror, 2 ua each
xdrive4 vref first vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same w/l as the mirror, 2 ua each
xdrive5 vref first vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same w/l as the mirror, 2 ua each
xsource1 vref vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ reference w/l, 2 ua, no matching needed
xsource2 vref vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ reference w/l, 2 ua, no matching needed
xsource3 vref vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ reference w/l, 2 ua, no matching needed
xsource4 vref vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ reference w/l, 2 ua, no matching needed
xsource5 vref vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ reference w/l, 2 ua, no matching needed

* miller compensation
* the capacitors sit only 0.3 to 0.5 v into accumulation (vref over first),
* so they give 2.1 to 2.5 ff/um2, not the full 2.7
xcomp1 miller vref miller miller sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 1 pf
xcomp2 miller vref miller miller sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 1 pf
xcomp3 miller vref miller miller sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.5 pf
xnulling first vdd miller vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, 25 to 38 kohm
* keep the nulling device below about 50 kohm. near twice its value the
* crossover moves onto the zero's plateau and the slow corner loses its margin

* slew floor
* the follower keeps first near 0.1 v instead of vss while vref slews up,
* which cuts the recovery after wake-up. it is off in normal operation
* because vbn sits only about 0.25 v above first.
xfloor vdd vbn first vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak, only lifts the floor

* power-down
xclamp_first first enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the output stage off
xclamp_vref vref enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ discharges 10 pf in well under 1 us

* wire estimates
ctail tail vss 10f $ wire estimate
cdiode diode vss 10f $ wire estimate
cfirst first vss 15f $ wire estimate
cmiller miller vss 10f $ wire estimate
cvref vref vss 20f $ wire estimate

.ends
