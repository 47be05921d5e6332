sisgap bias current against temperature with the bias resistor's kit temperature coefficient restored

vdd vdd 0 {vdd}
vpd pdin 0 0
rpd pdin pd 1k
xdut vdd 0 pd vref sisgap
cload vref 0 10p
rsheet sheet 0 {sw_sky130_fd_pr__res_xhigh_po_rs}
vsheet sheet 0 1
.nodeset v(vref)=1.2 v(xdut.vbg)=1.2 v(xdut.vbp)={vdd-1.2} v(xdut.err)=1.0 v(xdut.xcore.fold)=1.0

.control
option reltol=1e-5
save i(vsheet) @m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]
op
let sheet = 1 / abs(i(vsheet))

* every op makes a new plot, so the sweep is kept in the const plot
setplot const

* kit model card of res_xhigh_po: tc1 = -1.47e-3 - 5e-7 * sheet, tc2 = 2.7e-6, tnom 25 C
let tc1 = -1.47e-3 - 5e-7 * op1.sheet
let tc2 = 2.7e-6
let celsius = vector(26) * 5 - 40
let current = vector(26)
let istart_na = vector(26)
let n = 0
while n < 26
  let t = celsius[n]
  let dt = t - 25
  let scale = 1 + tc1 * dt + tc2 * dt * dt
  alterparam rtc_scale = $&scale
  reset
  option temp = $&t
  op
  let current[n] = abs(@m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id])
  let istart_na[n] = abs(@m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e9
  let n = n + 1
end
setplot const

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
echo "ibias_min_ua = $&imin"
echo "ibias_max_ua = $&imax"
echo "fit_residual_pct = $&residual"

let ok = 0
if imin ge 1.2 and imax le 3.2 and vecmax(istart_na) le 20
  let ok = 1
end
if ok > 0
  echo "alpha = $&alpha"
  echo "i27_ua = $&i27"
else
  echo "gate: bias current or start-up leg out of band, no figure"
end
.endc
.end
