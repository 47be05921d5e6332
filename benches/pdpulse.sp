sisgap vref after a PD pulse of {pulse} seconds on a settled reference
.include cells/sisgap.spice
.param pulse=1e-6

vdd vdd 0 {vdd}
vpd pdin 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 40u 0 40.01u {vdd} {40u + pulse} {vdd} {40.01u + pulse} 0)
rpd pdin pd 1k
xdut vdd 0 pd vref sisgap
cload vref 0 10p
vmark mark 0 {pulse}
rmark mark 0 1meg

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(pd) v(xdut.vbg) v(mark) @m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]
op
let width = v(mark)
let tstop = 40e-6 + width + 40e-6
tran 10n $&tstop
linearize

let last = length(time) - 1
let vfinal = v(vref)[last]
let ibias_ua = abs(@m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id][last]) * 1e6
let istart_na = abs(@m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id][last]) * 1e9
echo "vref_v = $&vfinal"
echo "ibias_ua = $&ibias_ua"
echo "istart_na = $&istart_na"

* settled before the pulse, then the peak from the rising PD edge on
meas tran vbefore find v(vref) at=39.9u
meas tran peak max v(vref) from=40u to=$&op1.tstop
meas tran vbg_peak max v(xdut.vbg) from=40u to=$&op1.tstop
let drift = abs(v(vref)[last] - v(vref)[last - 500]) / vfinal * 100
echo "vref_before_v = $&vbefore"
echo "vref_peak_v = $&peak"
echo "vbg_peak_v = $&vbg_peak"

let ok = 0
if vfinal ge 1.15 and vfinal le 1.27 and abs(vbefore / vfinal - 1) le 0.005 and ibias_ua ge 1.2 and ibias_ua le 3.2 and istart_na le 20 and drift le 0.05
  let ok = 1
end
if ok > 0
  wrdata pdpulse.dat v(vref) v(pd)
else
  echo "gate: vref unsettled before or after the pulse, bias current or start-up leg out of band, no figure"
end
.endc
.end
