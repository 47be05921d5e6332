sisgap vref against temperature, box method from -40 to 85 C
.include cells/sisgap.spice

vdd vdd 0 {vdd}
vpd pdin 0 0
rpd pdin pd 1k
xdut vdd 0 pd vref sisgap
cload vref 0 10p

* probe device beside the macro: a copy of a pair 2 tail unit at the core's node
* voltages, its drain held by a follower, supplied from its own source. it reads
* the saturation margin where the extracted core's devices have lost their names
vprobe prail 0 {vdd}
et2 pt2 0 xdut.xcore.t2u 0 1
xpt2 pt2 xdut.vbt prail prail sky130_fd_pr__pfet_g5v0d10v5 w=160 l=16 ad=46.4 as=46.4 pd=320.58 ps=320.58
.nodeset v(vref)=1.2 v(xdut.vbg)=1.2 v(xdut.vbp)={vdd-1.2} v(xdut.err)=1.0 v(xdut.xcore.fold)=1.0

.control
* at the default reltol the core loop lands up to 1 mV apart between neighbouring points
option reltol=1e-5
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.vbg) @m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xpt2.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xpt2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
dc temp -40 85 5

let points = length(v(vref))
let ibias_ua = abs(@m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e6
let istart_na = abs(@m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e9
let vmax = vecmax(v(vref))
let vmin = vecmin(v(vref))
let vref_25c = v(vref)[13]
let ibias_25c = ibias_ua[13]
echo "points = $&points"
echo "vref_25c_v = $&vref_25c"
echo "ibias_25c_ua = $&ibias_25c"
echo "vref_min_v = $&vmin"
echo "vref_max_v = $&vmax"

* a jump between operating states shows as a second difference far above the bow's
let curve = v(vref)
let step = vecmax(abs(curve[2,25] - 2 * curve[1,24] + curve[0,23])) * 1e3
let gap = vecmax(abs(v(vref) - v(xdut.vbg))) * 1e3
echo "step_mv = $&step"
echo "vbg_gap_mv = $&gap"

* headroom of pair 2's tail over the sweep
let margin = abs(@m.xpt2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xpt2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_min = vecmin(margin)

* every point must be present, in band, on a started bias, smooth and followed by the buffer
let ok = 0
if points ge 26 and vmin ge 1.15 and vmax le 1.27 and vecmin(ibias_ua) ge 1.2 and vecmax(ibias_ua) le 3.2 and vecmax(istart_na) le 20 and step le 0.5 and gap le 5
  let ok = 1
end
if ok > 0
  wrdata tempco.dat v(vref)
  echo "tail_margin_min_v = $&margin_min"
else
  echo "gate: missing point, vref, bias current, start-up leg, step or buffer gap out of band, no figure"
end
.endc
.end
