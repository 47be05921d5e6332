sisgap realised gain of the two pairs against temperature
.include cells/sisgap.spice

vdd vdd 0 {vdd}
vpd pdin 0 0
rpd pdin pd 1k
xdut vdd 0 pd vref sisgap
cload vref 0 10p
.nodeset v(vref)=1.2 v(xdut.vbg)=1.2 v(xdut.vbp)={vdd-1.2} v(xdut.err)=1.0 v(xdut.xcore.fold)=1.0
.nodeset v(xdut.vbn)=1.05 v(xdut.xbias.core_n)=0.79 v(xdut.xbias.core_p)={vdd-1.2} v(xdut.xbias.cas_n)=1.8 v(xdut.xbias.tail)=0.075

.control
save v(xdut.xcore.e1) v(xdut.xcore.e2) v(xdut.vbg)
dc temp -40 85 5
let g_realised = (v(xdut.vbg) - v(xdut.xcore.e1)) / (v(xdut.xcore.e1) - v(xdut.xcore.e2))
let g_25c = g_realised[13]
let g_cold = g_realised[0]
let g_hot = g_realised[25]
let g_drift_pct = (vecmax(g_realised) - vecmin(g_realised)) / g_25c * 100
let x_25c = (v(xdut.vbg)[13] - v(xdut.xcore.e1)[13])
echo "g = $&g_25c"
echo "g_cold = $&g_cold"
echo "g_hot = $&g_hot"
echo "g_drift_pct = $&g_drift_pct"
echo "pair2_input_v = $&x_25c"
.endc
.end
