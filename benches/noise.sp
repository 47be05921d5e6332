sisgap output noise from 10 Hz to 100 kHz, .noise estimate with the bias resistor's thermal noise added by hand
.include cells/sisgap.spice

vdd vdd 0 dc {vdd} ac 1
vpd pdin 0 0
rpd pdin pd 1k
xdut vdd 0 pd vref sisgap
cload vref 0 10p
.model rcelsius r tc1=1 tnom=0
rtemp celsius 0 rcelsius r=1
vtemp celsius 0 1
.nodeset v(vref)=1.2 v(xdut.vbg)=1.2 v(xdut.vbp)={vdd-1.2} v(xdut.err)=1.0 v(xdut.xcore.fold)=1.0
.nodeset v(xdut.vbn)=1.05 v(xdut.xbias.core_n)=0.79 v(xdut.xbias.core_p)={vdd-1.2} v(xdut.xbias.cas_n)=1.8 v(xdut.xbias.tail)=0.075

.control
save v(vref) i(vtemp) v(xdut.xbias.tail) v(xdut.xbias.tri2)
save @m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xbias.xmtri1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xbias.xmtri3.msky130_fd_pr__nfet_g5v0d10v5[id]
op
let vref_op = v(vref)
let ibias = abs(@m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id])
let ibias_ua = ibias * 1e6
let istart_na = abs(@m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e9
let kelvin = 1 / abs(i(vtemp)) - 1 + 273.15
* the resistor bridges the lower two triode units and carries the loop current
* that xmtri3 does not
let iloop = abs(@m.xdut.xbias.xmtri1.msky130_fd_pr__nfet_g5v0d10v5[id])
let ires = iloop - abs(@m.xdut.xbias.xmtri3.msky130_fd_pr__nfet_g5v0d10v5[id])
let rres = v(xdut.xbias.tri2) / ires
let share = ires / iloop
let vloop = v(xdut.xbias.tail)
echo "vref_v = $&vref_op"
echo "ibias_ua = $&ibias_ua"
echo "istart_na = $&istart_na"

* vref against bias current, from a 20 mV threshold step of the triode
alter m.xdut.xbias.xmtri1.msky130_fd_pr__nfet_g5v0d10v5 delvto = 0.02
op
let sens = (v(vref) - op1.vref_op) / ln(abs(@m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id]) / op1.ibias)
alter m.xdut.xbias.xmtri1.msky130_fd_pr__nfet_g5v0d10v5 delvto = 0

* the op's save list would hide the noise vectors
delete all
noise v(vref) vdd dec 20 10 100k
let vn_sim = onoise_total * 1e6

* res_xhigh_po is nearly silent in ngspice. its thermal noise, divided down by the
* triode units in parallel with it, moves the bias current by en / vloop, taken
* flat to 100 kHz
let en = sqrt(4 * 1.380649e-23 * op1.kelvin * op1.rres) * op1.share
let vn_res = abs(op2.sens) * en / op1.vloop * sqrt(100e3 - 10) * 1e6
let vn = sqrt(vn_sim * vn_sim + vn_res * vn_res)
echo "vn_sim_uvrms = $&vn_sim"
echo "vn_res_uvrms = $&vn_res"

let ok = 0
if op1.vref_op ge 1.15 and op1.vref_op le 1.27 and op1.ibias_ua ge 1.2 and op1.ibias_ua le 3.2 and op1.istart_na le 20 and vn_sim ge 0 and vn_res ge 0
  let ok = 1
end
if ok > 0
  echo "vn_uvrms = $&vn"
else
  echo "gate: vref, bias current or start-up leg out of band, or a noise term missing, no figure"
end
.endc
.end
