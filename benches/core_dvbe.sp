sisgap core alone, delta vbe of the pnp pair against its ideal value
.include cells/sisgap_core.spice

vdd vdd 0 {vdd}
venb enb 0 0
xdut vdd 0 vbp vbt vbc enb vbg err sisgap_core

* vbp from a copy of the bias cell's diode at 2 uA
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=16 ad=13.92 as=13.92 pd=96.58 ps=96.58
ibp vbp 0 2u

* the tail reference inside the core is the diode on vbt, so the fixture only sinks its 6 uA
ibt vbt 0 6u

* vbc two pmos diodes below vdd at 0.5 uA
xcd1 cdm cdm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd2 vbc vbc cdm vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
ibc vbc 0 0.5u

* vbg held near its working value, err left to the core
vbgsrc vbgin 0 1.19
rbg vbgin vbg 1k

* thermal voltage at the simulated temperature
bvt vt 0 v = 8.617333e-5 * (temper + 273.15)
rvt vt 0 1meg

.control
save v(xdut.e1) v(xdut.e2) v(vt) v(vbp) v(vbt) v(vbc) i(vdd)
op
let ve1 = v(xdut.e1)
let ve2 = v(xdut.e2)
let dvbe_mv = (ve1 - ve2) * 1e3
let ideal_mv = v(vt) * ln(64) * 1e3
let error_pct = 100 * dvbe_mv / ideal_mv - 100
let supply_ua = -i(vdd) * 1e6
echo "ve1_v = $&ve1"
echo "ve2_v = $&ve2"
echo "supply_ua = $&supply_ua"

* a dead or railed core gives no figure
if ve1 ge 0.3 and ve1 le 0.9 and ve2 ge 0.3 and ve2 le 0.9
  echo "dvbe_mv = $&dvbe_mv"
  echo "dvbe_ideal_mv = $&ideal_mv"
  echo "dvbe_error_pct = $&error_pct"
else
  echo "gate: an emitter is outside 0.3 to 0.9 V, no figure"
end
.endc
.end
