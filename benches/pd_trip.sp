sisgap PD input trip point as a fraction of VDD, swept up and down
.include cells/sisgap.spice

vdd vdd 0 {vdd}
vshare share 0 0
bpd pd 0 v = v(share) * v(vdd)
xdut vdd 0 pd vref sisgap
cload vref 0 10p
ben enrel 0 v = v(xdut.en) / v(vdd) - 0.5
.nodeset v(vref)=1.2 v(xdut.vbg)=1.2 v(xdut.vbp)={vdd-1.2} v(xdut.err)=1.0 v(xdut.xcore.fold)=1.0
.nodeset v(xdut.vbn)=1.05 v(xdut.xbias.core_n)=0.79 v(xdut.xbias.core_p)={vdd-1.2} v(xdut.xbias.cas_n)=1.8 v(xdut.xbias.tail)=0.075

.control
save v(enrel) v(share)

* en must swing rail to rail over each sweep, or there is no trip point to read
dc vshare 0 1 0.005
let up_ok = v(enrel)[0] ge 0.4 and v(enrel)[length(v(enrel)) - 1] le -0.4
dc vshare 1 0 -0.005
let down_ok = v(enrel)[0] le -0.4 and v(enrel)[length(v(enrel)) - 1] ge 0.4
if dc1.up_ok and down_ok
  setplot dc1
  meas dc rise find v(share) when v(enrel)=0 fall=1
  setplot dc2
  meas dc fall find v(share) when v(enrel)=0 rise=1
  echo "trip_up_frac = $&dc1.rise"
  echo "trip_down_frac = $&fall"
else
  echo "gate: en does not swing rail to rail over the sweep, no figure"
end
.endc
.end
