sisgap start-up on a supply ramp of {ramp} seconds with PD low
.include cells/sisgap.spice
.param ramp=1e-6

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vpd pdin 0 0
rpd pdin pd 1k
xdut vdd 0 pd vref sisgap
cload vref 0 10p
vramp rampend 0 {ramp}
rramp rampend 0 1meg
vlow lowend 0 {ramp * 3.0 / vdd}
rlow lowend 0 1meg

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) v(rampend) v(lowend) @m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id]
op
let tramp = v(rampend)
let tlow = v(lowend)
let tstop = tramp + 60e-6
let tstep = tstop / 20000
tran $&tstep $&tstop uic
linearize

let last = length(time) - 1
let vfinal = v(vref)[last]
let ibias_ua = abs(@m.xdut.xbias.xmbias.msky130_fd_pr__pfet_g5v0d10v5[id][last]) * 1e6
let istart_na = abs(@m.xdut.xbias.xmstart.msky130_fd_pr__nfet_g5v0d10v5[id][last]) * 1e9
echo "vref_v = $&vfinal"
echo "ibias_ua = $&ibias_ua"
echo "istart_na = $&istart_na"

* the whole run counts: the peak from the time vdd passes 3.0 V
meas tran peak max v(vref) from=$&op1.tlow to=$&op1.tstop
echo "vref_peak_v = $&peak"

let ok = 0
if vfinal ge 1.15 and vfinal le 1.27 and ibias_ua ge 1.2 and ibias_ua le 3.2 and istart_na le 20
  let ok = 1
end
if ok > 0
  wrdata startup.dat v(vref) v(vdd)
else
  echo "gate: vref, bias current or start-up leg out of band, no figure"
end
.endc
.end
