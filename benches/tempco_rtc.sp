sisgap vref against temperature with the bias resistor's kit temperature coefficient restored

vdd vdd 0 {vdd}
vpd pdin 0 0
rpd pdin pd 1k
xdut vdd 0 pd vref sisgap
cload vref 0 10p
rsheet sheet 0 {sw_sky130_fd_pr__res_xhigh_po_rs}
vsheet sheet 0 1
.nodeset v(vref)=1.2 v(xdut.vbg)=1.2 v(xdut.vbp)={vdd-1.2} v(xdut.err)=1.0 v(xdut.xcore.fold)=1.0
.nodeset v(xdut.vbn)=1.05 v(xdut.xbias.core_n)=0.79 v(xdut.xbias.core_p)={vdd-1.2} v(xdut.xbias.cas_n)=1.8 v(xdut.xbias.tail)=0.075

.control
* at the default reltol the core loop lands up to 1 mV apart between neighbouring points
option reltol=1e-5
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.vbg) i(vsheet) @m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]
op
let sheet = 1 / abs(i(vsheet))

* every op makes a new plot, so the sweep is kept in the const plot
setplot const

* kit model card of res_xhigh_po: tc1 = -1.47e-3 - 5e-7 * sheet, tc2 = 2.7e-6, tnom 25 C
let tc1 = -1.47e-3 - 5e-7 * op1.sheet
let tc2 = 2.7e-6
let temps = vector(26) * 5 - 40
let vref_t = vector(26)
let vbg_t = vector(26)
let ibias_t = vector(26)
let istart_t = vector(26)
let n = 0
while n < 26
  let t = temps[n]
  let dt = t - 25
  let scale = 1 + tc1 * dt + tc2 * dt * dt
  alterparam rtc_scale = $&scale
  reset
  option temp = $&t
  op
  let vref_t[n] = v(vref)
  let vbg_t[n] = v(xdut.vbg)
  let ibias_t[n] = abs(@m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e6
  let istart_t[n] = abs(@m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e9
  let n = n + 1
end
setplot const

let vmax = vecmax(vref_t)
let vmin = vecmin(vref_t)
let vref_25c = vref_t[13]
let ibias_cold = ibias_t[0]
let ibias_hot = ibias_t[25]
echo "vref_25c_v = $&vref_25c"
echo "ibias_cold_ua = $&ibias_cold"
echo "ibias_hot_ua = $&ibias_hot"
echo "vref_min_v = $&vmin"
echo "vref_max_v = $&vmax"

* a jump between operating states shows as a second difference far above the bow's
let step = vecmax(abs(vref_t[2,25] - 2 * vref_t[1,24] + vref_t[0,23])) * 1e3
let gap = vecmax(abs(vref_t - vbg_t)) * 1e3
echo "step_mv = $&step"
echo "vbg_gap_mv = $&gap"

let ok = 0
if vmin ge 1.15 and vmax le 1.27 and vecmin(ibias_t) ge 1.2 and vecmax(ibias_t) le 3.2 and vecmax(istart_t) le 20 and step le 0.5 and gap le 5
  let ok = 1
end
if ok > 0
  setscale temps
  wrdata tempco_rtc.dat vref_t
else
  echo "gate: vref, bias current, start-up leg, step or buffer gap out of band, no figure"
end
.endc
.end
