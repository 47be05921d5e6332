sisgap operating point at the end of a wake-up from power-down
.include cells/sisgap.spice

vdd vdd 0 {vdd}
vpd pdin 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rpd pdin pd 1k
xdut vdd 0 pd vref sisgap
cload vref 0 10p

.control
save v(vref) v(xdut.vbg) v(xdut.xcore.e1) v(xdut.xcore.e2) v(xdut.xcore.la) v(xdut.xcore.lb) v(xdut.xcore.s2)
save @m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xt1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcore.xt1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xcore.xt2a.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xcore.xt2a.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xdut.xcore.xm1a.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xcore.xm1b.msky130_fd_pr__pfet_g5v0d10v5[vth]
tran 20n 80u

* settled values
let last = length(time) - 1
let vref_end = v(vref)[last]
let ibias = abs(@m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id][last])
let istart = abs(@m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id][last])
let ibias_ua = ibias * 1e6
let istart_na = istart * 1e9
echo "vref_v = $&vref_end"
echo "ibias_ua = $&ibias_ua"
echo "istart_na = $&istart_na"

* headroom of both tails and the drains of pair 1
let t1 = abs(@m.xdut.xcore.xt1.msky130_fd_pr__pfet_g5v0d10v5[vds][last]) - abs(@m.xdut.xcore.xt1.msky130_fd_pr__pfet_g5v0d10v5[vdsat][last])
let t2 = abs(@m.xdut.xcore.xt2a.msky130_fd_pr__pfet_g5v0d10v5[vds][last]) - abs(@m.xdut.xcore.xt2a.msky130_fd_pr__pfet_g5v0d10v5[vdsat][last])
let tail_margin = t1
if t2 < t1
  let tail_margin = t2
end
let da = v(xdut.xcore.e2)[last] + abs(@m.xdut.xcore.xm1a.msky130_fd_pr__pfet_g5v0d10v5[vth][last]) - v(xdut.xcore.la)[last]
let db = v(xdut.xcore.e1)[last] + abs(@m.xdut.xcore.xm1b.msky130_fd_pr__pfet_g5v0d10v5[vth][last]) - v(xdut.xcore.lb)[last]
let drain_margin = da
if db < da
  let drain_margin = db
end

* a dead, stuck or wrongly started circuit gives no vref
let ok = 0
if vref_end ge 1.15 and vref_end le 1.27 and ibias_ua ge 1.2 and ibias_ua le 3.2 and istart_na le 20
  let ok = 1
end
if ok > 0
  echo "vref = $&vref_end"
  echo "tail_margin_v = $&tail_margin"
  echo "pair1_drain_margin_v = $&drain_margin"
else
  echo "gate: vref, bias current or start-up leg out of band, no figure"
end
.endc
.end
