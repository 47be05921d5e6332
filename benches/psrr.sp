sisgap supply rejection at 1 kHz and line sensitivity of the bias current
.include cells/sisgap.spice

vdd vdd 0 dc {vdd} ac 1
vpd pdin 0 0
rpd pdin pd 1k
xdut vdd 0 pd vref sisgap
cload vref 0 10p
.nodeset v(vref)=1.2 v(xdut.vbg)=1.2 v(xdut.vbp)={vdd-1.2} v(xdut.err)=1.0 v(xdut.xcore.fold)=1.0
.nodeset v(xdut.vbn)=1.05 v(xdut.xbias.core_n)=0.79 v(xdut.xbias.core_p)={vdd-1.2} v(xdut.xbias.cas_n)=1.8 v(xdut.xbias.tail)=0.075

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) @m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]
op
let vref_op = v(vref)
let vsupply = v(vdd)
let ibias_ua = abs(@m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e6
let istart_na = abs(@m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e9
echo "vref_v = $&vref_op"
echo "ibias_ua = $&ibias_ua"
echo "istart_na = $&istart_na"

ac dec 20 10 10meg
let gain = abs(v(vref))

* bias current 0.3 V away, toward the middle of the 3.0 to 3.6 V range
let vother = op1.vsupply - 0.3
if op1.vsupply lt 3.25
  let vother = op1.vsupply + 0.3
end
alter vdd dc = $&vother
op
let ibias_other = abs(@m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e6
let line = abs(ibias_other / op1.ibias_ua - 1) * 100 / 0.3

let ok = 0
if op1.vref_op ge 1.15 and op1.vref_op le 1.27 and op1.ibias_ua ge 1.2 and op1.ibias_ua le 3.2 and op1.istart_na le 20
  let ok = 1
end
if ok > 0
  echo "ibias_line_pct_per_v = $&line"
  setplot ac1
  wrdata psrr.dat gain
else
  echo "gate: vref, bias current or start-up leg out of band, no figure"
end
.endc
.end
