sisgap pnp pair, vbe1 and delta vbe against temperature, and the zero-tc gain they ask for
.include cells/sisgap.spice

vdd vdd 0 {vdd}
vpd pdin 0 0
rpd pdin pd 1k
xdut vdd 0 pd vref sisgap
cload vref 0 10p
.nodeset v(vref)=1.2 v(xdut.vbg)=1.2 v(xdut.vbp)={vdd-1.2} v(xdut.err)=1.0 v(xdut.xcore.fold)=1.0
.nodeset v(xdut.vbn)=1.05 v(xdut.xbias.core_n)=0.79 v(xdut.xbias.core_p)={vdd-1.2} v(xdut.xbias.cas_n)=1.8 v(xdut.xbias.tail)=0.075

.control
option reltol=1e-5
save v(xdut.xcore.e1) v(xdut.xcore.e2) v(xdut.vbg) v(vref) i(vdd)
dc temp -40 85 5
let vbe1 = v(xdut.xcore.e1)
let dvbe = v(xdut.xcore.e1) - v(xdut.xcore.e2)
let vbe1_25c = vbe1[13]
let dvbe_25c_mv = dvbe[13] * 1e3
let vbe1_slope = (vbe1[14] - vbe1[12]) / 10 * 1e3
let dvbe_slope = (dvbe[14] - dvbe[12]) / 10 * 1e3
let vbe1_cold = vbe1[0]
let vbe1_hot = vbe1[25]

* a dead or railed core gives no figure: both emitters within 0.3 to 0.9 V and
* delta vbe within 20 to 200 mV at every temperature, rising at least 0.1 mV/K
let ve2 = v(xdut.xcore.e2)
let ok = 0
if vecmin(vbe1) ge 0.3 and vecmax(vbe1) le 0.9 and vecmin(ve2) ge 0.3 and vecmax(ve2) le 0.9
  if vecmin(dvbe) ge 0.02 and vecmax(dvbe) le 0.2 and dvbe_slope ge 0.1
    let ok = 1
  end
end
if ok > 0
  let g_zero_tc = -vbe1_slope / dvbe_slope
  let vref_zero_tc = vbe1_25c + g_zero_tc * dvbe[13]
  echo "vbe1_v = $&vbe1_25c"
  echo "vbe1_cold_v = $&vbe1_cold"
  echo "vbe1_hot_v = $&vbe1_hot"
  echo "vbe1_slope_mv_per_k = $&vbe1_slope"
  echo "dvbe_mv = $&dvbe_25c_mv"
  echo "dvbe_slope_mv_per_k = $&dvbe_slope"
  echo "g_zero_tc = $&g_zero_tc"
  echo "vref_zero_tc_v = $&vref_zero_tc"

  * vectors for the model's fit
  set wr_singlescale
  set wr_vecnames
  let idd = -i(vdd)
  wrdata pnp.dat v(xdut.xcore.e1) v(xdut.xcore.e2) v(xdut.vbg) v(vref) idd
else
  echo "gate: an emitter or delta vbe out of band at some temperature, no figure"
end
.endc
.end
