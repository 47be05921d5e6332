sisgap supply ramp of 1 ms held at 2.7 V, below the supply range, with PD low
.include cells/sisgap.spice

vdd vdd 0 pwl(0 0 0.9m 2.7)
vpd pdin 0 0
rpd pdin pd 1k
xdut vdd 0 pd vref sisgap
cload vref 0 10p

.control
save v(vref) v(xdut.vbg) v(vdd) @m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 1u 1.2m uic

let last = length(time) - 1
let vend = v(vref)[last]
let vbg_end = v(xdut.vbg)[last]
let ibias_ua = abs(@m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id][last]) * 1e6
let peak = vecmax(v(vref))
let vbg_peak = vecmax(v(xdut.vbg))
let vdd_end = v(vdd)[last]
echo "vdd_v = $&vdd_end"
echo "ibias_ua = $&ibias_ua"

* a dead bias gives no figure; vref itself is what this record looks at, so it
* has no band
if ibias_ua ge 1.2 and ibias_ua le 3.2
  echo "vref_end_v = $&vend"
  echo "vbg_end_v = $&vbg_end"
  echo "vref_peak_v = $&peak"
  echo "vbg_peak_v = $&vbg_peak"
else
  echo "gate: bias current out of band, no figure"
end
.endc
.end
