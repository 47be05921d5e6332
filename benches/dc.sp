sisgap operating point at the end of a wake-up from power-down
.include cells/sisgap.spice

vdd vdd 0 {vdd}
vpd pdin 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rpd pdin pd 1k
xdut vdd 0 pd vref sisgap
cload vref 0 10p

* probe devices beside the macro: copies of a tail unit and of pair 1's devices
* at the core's node voltages, drains held by followers, supplied from their own
* source. they read saturation margin and threshold where the extracted core's
* devices have lost their names
vprobe prail 0 {vdd}
et1 pt1 0 xdut.xcore.t1u 0 1
xpt1 pt1 xdut.vbt prail prail sky130_fd_pr__pfet_g5v0d10v5 w=160 l=16 ad=46.4 as=46.4 pd=320.58 ps=320.58
et2 pt2 0 xdut.xcore.t2u 0 1
xpt2 pt2 xdut.vbt prail prail sky130_fd_pr__pfet_g5v0d10v5 w=160 l=16 ad=46.4 as=46.4 pd=320.58 ps=320.58
es1 ps1 0 xdut.xcore.s1 0 1
ela pla 0 xdut.xcore.la 0 1
elb plb 0 xdut.xcore.lb 0 1
xpm1a pla xdut.xcore.e2 ps1 ps1 sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.58 ps=116.58
xpm1b plb xdut.xcore.e1 ps1 ps1 sky130_fd_pr__pfet_g5v0d10v5 w=58 l=16 ad=16.82 as=16.82 pd=116.58 ps=116.58

.control
save v(vref) v(xdut.vbg) v(xdut.xcore.e1) v(xdut.xcore.e2) v(xdut.xcore.la) v(xdut.xcore.lb)
save @m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xpt1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xpt1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xpt2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xpt2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xpm1a.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xpm1b.msky130_fd_pr__pfet_g5v0d10v5[vth]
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
let t1 = abs(@m.xpt1.msky130_fd_pr__pfet_g5v0d10v5[vds][last]) - abs(@m.xpt1.msky130_fd_pr__pfet_g5v0d10v5[vdsat][last])
let t2 = abs(@m.xpt2.msky130_fd_pr__pfet_g5v0d10v5[vds][last]) - abs(@m.xpt2.msky130_fd_pr__pfet_g5v0d10v5[vdsat][last])
let tail_margin = t1
if t2 < t1
  let tail_margin = t2
end
let da = v(xdut.xcore.e2)[last] + abs(@m.xpm1a.msky130_fd_pr__pfet_g5v0d10v5[vth][last]) - v(xdut.xcore.la)[last]
let db = v(xdut.xcore.e1)[last] + abs(@m.xpm1b.msky130_fd_pr__pfet_g5v0d10v5[vth][last]) - v(xdut.xcore.lb)[last]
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
