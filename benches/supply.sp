sisgap supply current enabled and in power-down
.include cells/sisgap.spice

vdd vdd 0 {vdd}
vpd pdin 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 60u 0 60.01u {vdd} 125u {vdd} 125.01u {0.7 * vdd})
rpd pdin pd 1k
xdut vdd 0 pd vref sisgap
cload vref 0 10p

.control
save v(vref) i(vdd) @m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 10n 190u

meas tran idd_avg avg i(vdd) from=50u to=59u
meas tran ipd_avg avg i(vdd) from=110u to=120u
meas tran vref_on find v(vref) at=59u
meas tran vref_off find v(vref) at=120u
meas tran ipd_vih_avg avg i(vdd) from=180u to=190u
meas tran vref_vih find v(vref) at=190u
meas tran ibias_on find @m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id] at=59u
meas tran istart_on find @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id] at=59u
let idd = -idd_avg * 1e6
let ipd = -ipd_avg * 1e9
let ipd_vih = -ipd_vih_avg * 1e9
let ibias_ua = abs(ibias_on) * 1e6
let istart_na = abs(istart_on) * 1e9
echo "vref_v = $&vref_on"
echo "vref_pd_v = $&vref_off"
echo "ibias_ua = $&ibias_ua"
echo "istart_na = $&istart_na"

* idd only from a working reference, ipd only from one that is off
let ok = 0
if vref_on ge 1.15 and vref_on le 1.27 and ibias_ua ge 1.2 and ibias_ua le 3.2 and istart_na le 20
  let ok = 1
end
if ok > 0
  echo "idd_ua = $&idd"
else
  echo "gate: enabled reference out of band, no idd"
end
if abs(vref_off) < 0.01
  echo "ipd_na = $&ipd"
else
  echo "gate: vref not pulled down in power-down, no ipd"
end

* pd at the datasheet's vih, 0.7 vdd
echo "vref_pd_vih_v = $&vref_vih"
if abs(vref_vih) < 0.01
  echo "ipd_vih_na = $&ipd_vih"
else
  echo "gate: vref not pulled down with pd at vih, no ipd_vih"
end
.endc
.end
