* core currents in set ratios, each device a diode fed by its share

.subckt ratio_core vss
vrail rail vss 3.3

* unit current, 1 V per uA
bunit unit vss v = {ratio_unit} * 1e6 * (1 + {unit_tc} * (temper - 27))

* tails, k split unevenly over xt2a and xt2b
xt1 dt1 dt1 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58
xt2a dt2a dt2a rail rail sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58
xt2b dt2b dt2b rail rail sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58
bt1 dt1 vss i = v(unit) * 1e-6
bt2a dt2a vss i = v(unit) * 1e-6 * {ratio_k} * 0.6 * (1 + {k_tc} * (temper - 27))
bt2b dt2b vss i = v(unit) * 1e-6 * {ratio_k} * 0.4 * (1 + {k_tc} * (temper - 27))

* m mirrors, on side drifting, off side steady
xla3 dla dla vss vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xma13 dma1 dma1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xma23 dma2 dma2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xlb3 dlb dlb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xmb13 dmb1 dmb1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xmb23 dmb2 dmb2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
bla rail dla i = v(unit) * 1e-6
bma1 rail dma1 i = v(unit) * 1e-6 * {m_on} * 0.7 * (1 + {m_tc} * (temper - 27))
bma2 rail dma2 i = v(unit) * 1e-6 * {m_on} * 0.3 * (1 + {m_tc} * (temper - 27))
blb rail dlb i = v(unit) * 1e-6
bmb1 rail dmb1 i = v(unit) * 1e-6 * {m_off} * 0.5
bmb2 rail dmb2 i = v(unit) * 1e-6 * {m_off} * 0.5

* pnp sources
xs1a3 ds1 ds1 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs23 ds2 ds2 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
bs1 ds1 vss i = v(unit) * 1e-6 * {pnp_ratio}
bs2 ds2 vss i = v(unit) * 1e-6
.ends ratio_core

.subckt sisgap VDD VSS PD VREF
xbias VDD VSS PD vbp vbn vbt vbc en enb sisgap_bias
xcore VSS ratio_core
vvref VREF VSS {vref_nominal}
.ends sisgap
