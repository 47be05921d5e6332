sisgap wake-up from the PD falling edge to within 0.5 % of the final vref
.include cells/sisgap.spice

vdd vdd 0 {vdd}
vpd pdin 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
rpd pdin pd 1k
xdut vdd 0 pd vref sisgap
cload vref 0 10p

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(pd) v(xdut.vbg) @m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 10n 65u
linearize

let last = length(time) - 1
let vfinal = v(vref)[last]
let ibias_ua = abs(@m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id][last]) * 1e6
let istart_na = abs(@m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id][last]) * 1e9
echo "vref_v = $&vfinal"
echo "ibias_ua = $&ibias_ua"
echo "istart_na = $&istart_na"

* drift over the last 5 us, and vref just before the pd edge
let drift = abs(v(vref)[last] - v(vref)[last - 500]) / vfinal * 100
let vedge = v(vref)[500]

* peak over the whole wake-up
let peak = vecmax(v(vref))
let vbg_peak = vecmax(v(xdut.vbg))
echo "vbg_peak_v = $&vbg_peak"
echo "vref_peak_v = $&peak"

let ok = 0
if vfinal ge 1.15 and vfinal le 1.27 and ibias_ua ge 1.2 and ibias_ua le 3.2 and istart_na le 20 and drift le 0.05 and vedge le 0.01
  let ok = 1
end
if ok > 0
  wrdata wakeup.dat v(vref) v(pd)
else
  echo "gate: vref not off at the edge or unsettled, bias current or start-up leg out of band, no figure"
end
.endc
.end
