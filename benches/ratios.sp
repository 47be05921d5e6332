sisgap tail ratio k, m mirror and pnp source ratio against temperature
.include cells/sisgap.spice

vdd vdd 0 {vdd}
vpd pdin 0 0
rpd pdin pd 1k
xdut vdd 0 pd vref sisgap
cload vref 0 10p
.nodeset v(vref)=1.2 v(xdut.vbg)=1.2 v(xdut.vbp)={vdd-1.2} v(xdut.err)=1.0 v(xdut.xcore.fold)=1.0
.nodeset v(xdut.vbn)=1.05 v(xdut.xbias.core_n)=0.79 v(xdut.xbias.core_p)={vdd-1.2} v(xdut.xbias.cas_n)=1.8 v(xdut.xbias.tail)=0.075

.control
save @m.xdut.xcore.xt1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xt2a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xt2b.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xcore.xla3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xma13.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xma23.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xlb3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xmb13.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xmb23.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xs1a3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xs23.msky130_fd_pr__pfet_g5v0d10v5[id]
dc temp -40 85 5

* a dead core gives no figure: the unit tail within 0.5 to 4 uA, both loads
* above 0.1 uA and the e2 source above 0.02 uA, at every temperature
let it1 = @m.xdut.xcore.xt1.msky130_fd_pr__pfet_g5v0d10v5[id]
let it1_abs = abs(it1)
let ila = abs(@m.xdut.xcore.xla3.msky130_fd_pr__nfet_g5v0d10v5[id])
let ilb = abs(@m.xdut.xcore.xlb3.msky130_fd_pr__nfet_g5v0d10v5[id])
let is2 = abs(@m.xdut.xcore.xs23.msky130_fd_pr__pfet_g5v0d10v5[id])
if vecmin(it1_abs) ge 0.5e-6 and vecmax(it1_abs) le 4e-6 and vecmin(ila) ge 0.1e-6 and vecmin(ilb) ge 0.1e-6 and vecmin(is2) ge 0.02e-6
  let it2 = @m.xdut.xcore.xt2a.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcore.xt2b.msky130_fd_pr__pfet_g5v0d10v5[id]
  let k = it2 / it1
  let ma = (@m.xdut.xcore.xma13.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xcore.xma23.msky130_fd_pr__nfet_g5v0d10v5[id]) / @m.xdut.xcore.xla3.msky130_fd_pr__nfet_g5v0d10v5[id]
  let mb = (@m.xdut.xcore.xmb13.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xcore.xmb23.msky130_fd_pr__nfet_g5v0d10v5[id]) / @m.xdut.xcore.xlb3.msky130_fd_pr__nfet_g5v0d10v5[id]
  let pnp_ratio = @m.xdut.xcore.xs1a3.msky130_fd_pr__pfet_g5v0d10v5[id] / @m.xdut.xcore.xs23.msky130_fd_pr__pfet_g5v0d10v5[id]
  let it1_ua = abs(it1[13]) * 1e6
  let k_25c = k[13]
  let k_spread_pct = (vecmax(k) - vecmin(k)) / k_25c * 100
  let ma_25c = ma[13]
  let mb_25c = mb[13]
  let m_spread_pct = (vecmax(ma) - vecmin(ma)) / ma_25c * 100
  let pnp_unit_ratio = pnp_ratio[13]
  echo "it1_ua = $&it1_ua"
  echo "k = $&k_25c"
  echo "k_spread_pct = $&k_spread_pct"
  echo "m_on_side = $&ma_25c"
  echo "m_off_side = $&mb_25c"
  echo "m_spread_pct = $&m_spread_pct"
  echo "pnp_source_unit_ratio = $&pnp_unit_ratio"
else
  echo "gate: a tail, load or pnp source current out of band at some temperature, no figure"
end
.endc
.end
