sisgap realised gain of the two pairs and their transfer curve against temperature
.include cells/sisgap.spice

vdd vdd 0 {vdd}
vpd pdin 0 0
rpd pdin pd 1k
xdut vdd 0 pd vref sisgap
cload vref 0 10p

* a test current into the eight-unit emitter moves delta vbe while the loop runs,
* so that vbg - vbe1 against delta vbe traces pair 1's transfer through pair 2's inverse
iinject 0 xdut.xcore.e2 dc 0
.nodeset v(vref)=1.2 v(xdut.vbg)=1.2 v(xdut.vbp)={vdd-1.2} v(xdut.err)=1.0 v(xdut.xcore.fold)=1.0
.nodeset v(xdut.vbn)=1.05 v(xdut.xbias.core_n)=0.79 v(xdut.xbias.core_p)={vdd-1.2} v(xdut.xbias.cas_n)=1.8 v(xdut.xbias.tail)=0.075

.control
option reltol=1e-5
save v(xdut.xcore.e1) v(xdut.xcore.e2) v(xdut.vbg)
dc temp -40 85 5

* a dead or railed core gives no figure: both emitters within 0.3 to 0.9 V,
* delta vbe within 20 to 200 mV and vbg within 0.9 to 1.5 V at every temperature
let ve1 = v(xdut.xcore.e1)
let ve2 = v(xdut.xcore.e2)
let dvbe = ve1 - ve2
let vbg = v(xdut.vbg)
let ok = 0
if vecmin(ve1) ge 0.3 and vecmax(ve1) le 0.9 and vecmin(ve2) ge 0.3 and vecmax(ve2) le 0.9
  if vecmin(dvbe) ge 0.02 and vecmax(dvbe) le 0.2 and vecmin(vbg) ge 0.9 and vecmax(vbg) le 1.5
    let ok = 1
  end
end
if ok > 0
  let g_realised = (vbg - ve1) / dvbe
  let g_25c = g_realised[13]
  let g_cold = g_realised[0]
  let g_hot = g_realised[25]
  let g_drift_pct = (vecmax(g_realised) - vecmin(g_realised)) / g_25c * 100
  let x_25c = vbg[13] - ve1[13]
  echo "g = $&g_25c"
  echo "g_cold = $&g_cold"
  echo "g_hot = $&g_hot"
  echo "g_drift_pct = $&g_drift_pct"
  echo "pair2_input_v = $&x_25c"

  * closed loop, then the transfer sweeps on a coarser temperature grid
  set wr_singlescale
  set wr_vecnames
  wrdata pairs.dat v(xdut.xcore.e1) v(xdut.xcore.e2) v(xdut.vbg)
  set appendwrite
  foreach current -0.04u 0.05u 0.12u 0.25u 0.5u 1u 2u 4u
    alter iinject dc = $current
    dc temp -40 85 25
    let injected = 0 * v(xdut.vbg) + $current
    wrdata transfer.dat v(xdut.xcore.e1) v(xdut.xcore.e2) v(xdut.vbg) injected
  end
  unset appendwrite
else
  echo "gate: an emitter, delta vbe or vbg out of band at some temperature, no figure"
end
.endc
.end
