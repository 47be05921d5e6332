sisgap recovery after vbg is held at vbe1 and the load nodes are shorted for 10 us while the bias runs
.include cells/sisgap.spice

vdd vdd 0 {vdd}
vpd pdin 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rpd pdin pd 1k
xdut vdd 0 pd vref sisgap
cload vref 0 10p

* test switches, closed until 10 us after the bias has woken (about 10 us), then released at 22 us
vhold hold 0 pwl(0 1 22u 1 22.01u 0)
shold xdut.vbg xdut.xcore.e1 hold 0 sforce
sshort xdut.xcore.la xdut.xcore.lb hold 0 sforce
.model sforce sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
save v(vref) v(xdut.vbg) v(xdut.xcore.e1) @m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 20n 80u

let last = length(time) - 1
let vref_end = v(vref)[last]
let ibias_ua = abs(@m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id][last]) * 1e6
let istart_na = abs(@m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id][last]) * 1e9
echo "vref_v = $&vref_end"
echo "ibias_ua = $&ibias_ua"
echo "istart_na = $&istart_na"

* the state was really forced: vbg within 50 mV of vbe1 just before the release
meas tran vbg_held find v(xdut.vbg) at=21.9u
meas tran vbe1_held find v(xdut.xcore.e1) at=21.9u
let forced = abs(vbg_held - vbe1_held)
echo "held_gap_v = $&forced"

let ok = 0
if ibias_ua ge 1.2 and ibias_ua le 3.2 and istart_na le 20 and forced le 0.05
  let ok = 1
end
if ok > 0
  echo "vref = $&vref_end"
else
  echo "gate: bias current or start-up leg out of band, or the wrong state was not held, no figure"
end
.endc
.end
