sisgap buffer loop gain into 10 pF, broken between vref and the inverting input

vdd vdd 0 {vdd}
vpd pdin 0 0
rpd pdin pd 1k
xbias vdd 0 pd vbp vbn vbt vbc en enb sisgap_bias
xcore vdd 0 vbp vbt vbc enb vbg err sisgap_core
xgain vdd 0 vbt enb err vbg sisgap_gain
xbuf vdd 0 vbp vbn enb vbg fb vref sisgap_buffer
cload vref 0 10p
vprobe vref fb dc 0 ac 0
iinject 0 fb dc 0 ac 0
.nodeset v(vref)=1.2 v(vbg)=1.2 v(vbp)={vdd-1.2} v(err)=1.0 v(xcore.fold)=1.0
.nodeset v(vbn)=1.05 v(xbias.core_n)=0.79 v(xbias.core_p)={vdd-1.2} v(xbias.cas_n)=1.8 v(xbias.tail)=0.075

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(fb) i(vprobe) v(vref) @m.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]
op
let vref_op = v(vref)
let ibias_ua = abs(@m.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e6
let istart_na = abs(@m.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e9
echo "vref_v = $&vref_op"
echo "ibias_ua = $&ibias_ua"
echo "istart_na = $&istart_na"

* voltage injection, then current injection
alter vprobe ac = 1
ac dec 20 0.01 1g
let tv = -v(vref) / v(fb)
alter vprobe ac = 0
alter iinject ac = 1
ac dec 20 0.01 1g
let ix = -i(vprobe)
let iy = 1 - ix
let ti = ix / iy
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loopdb = db(loop)
let loopdeg = cph(loop) * 180 / pi
let dcgain = loopdb[0]
meas ac ugf when loopdb=0 fall=1
meas ac phase_ugf find loopdeg when loopdb=0 fall=1
let pm = 180 + phase_ugf
let ugf_khz = ugf / 1e3
echo "dc_gain_db = $&dcgain"

let ok = 0
if op1.vref_op ge 1.15 and op1.vref_op le 1.27 and op1.ibias_ua ge 1.2 and op1.ibias_ua le 3.2 and op1.istart_na le 20 and ugf gt 0 and pm gt -360
  let ok = 1
end
if ok > 0
  echo "ugf_khz = $&ugf_khz"
  echo "pm_deg = $&pm"
  wrdata buffer_loop.dat loopdb loopdeg
else
  echo "gate: vref, bias current or start-up leg out of band, or no unity crossing, no figure"
end
.endc
.end
