sisgap bias current against temperature, fitted exponent and value at 27 C
.include cells/sisgap.spice

vdd vdd 0 {vdd}
vpd pdin 0 0
rpd pdin pd 1k
xdut vdd 0 pd vref sisgap
cload vref 0 10p
.nodeset v(vref)=1.2 v(xdut.vbg)=1.2 v(xdut.vbp)={vdd-1.2} v(xdut.err)=1.0 v(xdut.xcore.fold)=1.0

.control
option reltol=1e-5
save @m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]
dc temp -40 85 5

let current = abs(@m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id])
let istart_na = abs(@m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e9

let points = length(current)
let celsius = vector(points) * 5 - 40

* least-squares fit of ln(i) against ln(t / 300.15 K)
let lx = ln((celsius + 273.15) / 300.15)
let ly = ln(current)
let mx = mean(lx)
let my = mean(ly)
let alpha = mean((lx - mx) * (ly - my)) / mean((lx - mx) * (lx - mx))
let i27 = exp(my - alpha * mx) * 1e6
let residual = vecmax(abs(ly - my - alpha * (lx - mx))) * 100
let imin = vecmin(current) * 1e6
let imax = vecmax(current) * 1e6
echo "points = $&points"
echo "ibias_min_ua = $&imin"
echo "ibias_max_ua = $&imax"
echo "fit_residual_pct = $&residual"

let ok = 0
if points ge 26 and imin ge 1.2 and imax le 3.2 and vecmax(istart_na) le 20
  let ok = 1
end
if ok > 0
  echo "alpha = $&alpha"
  echo "i27_ua = $&i27"
else
  echo "gate: missing point, bias current or start-up leg out of band, no figure"
end
.endc
.end
