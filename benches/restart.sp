sisgap recovery from vbg at vbe1 with the load nodes equal, supply up and PD low
.include cells/sisgap.spice

vdd vdd 0 {vdd}
vpd pdin 0 0
rpd pdin pd 1k
xdut vdd 0 pd vref sisgap
cload vref 0 10p
.ic v(xdut.vbg)=0.68 v(vref)=0.68 v(xdut.xcore.la)=0.95 v(xdut.xcore.lb)=0.95 v(xdut.xcore.e1)=0.68 v(xdut.xcore.e2)=0.57

.control
save v(vref) @m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 20n 80u uic

let last = length(time) - 1
let vref_end = v(vref)[last]
let ibias_ua = abs(@m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id][last]) * 1e6
let istart_na = abs(@m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id][last]) * 1e9
echo "vref_v = $&vref_end"
echo "ibias_ua = $&ibias_ua"
echo "istart_na = $&istart_na"

let ok = 0
if ibias_ua ge 1.2 and ibias_ua le 3.2 and istart_na le 20
  let ok = 1
end
if ok > 0
  echo "vref = $&vref_end"
else
  echo "gate: bias current or start-up leg out of band, no figure"
end
.endc
.end
