Design notes
============

Each entry is a failure met while building sisgap, with its cause and the fix.
Figures come from the schematic in ngspice at the typical corner unless a
corner is named. The first sections record the first cut; the later ones, from
"Bias law for silicon" on, record the revision that closed the corners, and
entries of the first cut that it superseded say so.

Realised gain and the bias law
------------------------------

**Zero-TC point below the VREF band.** With the plain weak-inversion beta
multiplier (current proportional to T), pair 1's realised gain rose 16 % from
-40 to 85 C, which acts as an extra PTAT term. Zero TC then fell at
VREF = 1.12 V, below the 1.17 V floor of the typical row, and a VREF inside the
band cost 200 to 270 ppm/C. Cause: pair 1 runs at an inversion coefficient of
1 to 2, where its gain follows the coefficient by about 0.3 % for each 1 %, far
more than the 0.12 to 0.17 % budgeted, and a PTAT current raises the
coefficient as T^0.5. Fix: the beta multiplier's resistor is res_xhigh_po in
series with a triode nfet (about a quarter of the loop resistance) whose
resistance rises with temperature, so the current grows as T^0.42 and the
coefficient stays nearly steady. Zero TC moved to about 1.19 V.

**Ratio m against k tried as a curvature knob.** Tails of 2.25 and 2.5 units
against an m of 2, and 1.5 units, were tried with the PTAT bias. A lower k/m
lowered VREF, a higher one raised the TC; neither helped, and m = k stays.

**False operating point with the triode below the resistor.** With the triode
nfet between res_xhigh_po and vss, two points of a .dc temperature sweep landed
at vbp = 0.99 V with internal nodes at -1 V and 254 V, the kit resistor's known
false solution. Fix: the resistor keeps its lower end on vss and the triode sits
above it. The sweeps have been clean since, and every bench gates on VREF and
the bias current, so such a point gives no figure.

**Bow at the corners.** The remaining box is a concave bow: 9 mV at tt and 12 to
14 mV at slow, fast, hot and cold, so tempco is met at tt (63.8 ppm/C) and
missed at the other four corners (83.5 to 91.9 ppm/C). Cause: the pnp's
curvature, and a realised G that still rises 5.6 % over temperature and
flattens when hot. A steeper law (T^0.50 to T^0.56) cut the bow to 40 to
53 ppm/C but put VREF at 1.16 to 1.17 V. Closed by the new bias, see "Bias law
for silicon".

**Bias resistor's real coefficient.** With the kit's tc1 and tc2 restored, the
TC is 250 to 264 ppm/C at every corner. VREF moves 1.65 mV for each 1 % of bias
current (measured with a 20 mV threshold step of the triode), mostly through
the realised G, and the real res_xhigh_po raises the current's swing over
temperature by about 25 %. Closed by the new bias, see "Bias law for silicon".

Core loop and wake-up
---------------------

**Switched wake-up assist oscillated.** A first assist fed 2 uA into both load
nodes until a detector saw vbg above about 1 V. The assist drove vbg up, the
loop then undershot below the detector's level, and the assist came back: a
relaxation oscillation that had not settled after 60 us. Fix: a permanent
matched current of 0.6 uA into both load nodes, with the folding current raised
to 2 uA so that m times the assist stays below it. The differential signal and
the balance point are untouched, nothing is held equal, and there is no release
level. The off-side load settles four times faster; wake-up is 10 to 12.5 us
over the corners.

**Overshoot on wake-up.** VREF peaks at 1.82 V about 5 us after the PD edge at
tt before settling at 10 us. Cause: the off-side load node still lags, so pair
1's m mirror sinks too little on the folding side and vbg runs up to 1.67 V,
and the buffer's own slewing overshoot adds to it. Closed, see "Wake-up
without overshoot".

**Folding pole at the crossover.** The folding mirror first used 1320 um2
devices at 1 uA. Its pole sat near the 300 kHz crossover and the core loop's
margin was 44.7 deg. Fix: 330 um2 devices; 50.5 deg at tt and 46.2 deg at hot.

**Supply rejection through the tails.** A W=48 L=16 tail's current rises
2.5 %/V with its drain-source voltage, which moves pair 1's inversion
coefficient and so G: 3.2 mV/V (50 dB) at tt with an ideal bias. Cascoding pair
2's tail does not fit the 3.0 V headroom. At cold the tail is 0.03 V from
saturation and PSRR falls to 21 dB. Closed, see "Headroom and supply
rejection".

**Headroom at cold.** Widening pair 2 (W 7 to 9) buys about 0.08 V of tail
margin at cold, but pair 1 must then be so wide that it is in weak inversion and
its realised gain saturates: W1 = 64 um gave only VREF = 1.159 V. Closed, see
"Headroom and supply rejection".

Bias
----

**Cascode gate switch without break-before-make** shorted the nfet cascode gate
to vss at every fast-mode edge. The gate is left fixed and the extra sinks are
released through their own gate node.

**Cascode legs fed from the core lagged it at start-up**, starving the mirrors
into a slow low-current state. The nfet cascode is self-biased and the pfet
cascode gate comes from an always-on leg that is parked low in power-down.

**Start-up sensor on vbn** let the core and vbn overshoot two to five times. The
sensor moved to core_n.

**Start-up device injecting into core_n** pushed the drains of the K-side above
vdd and stalled the core. The start-up device now only sinks from core_p.

**Fast-mode timer charged from core_p** ended fast mode after 0.5 us. It is
charged from a vbp replica.

**Releasing the extra vbp sinks at their drains** kicked vbn by 8 mV. Their
gates are let go from vbn first.

**A replica kick on vbn never released**, its replica being weaker than the
reference. It was removed; vbn has a fast mode instead.

**The pfet cascode leg was starved at cold**, giving 1.7 %/V line sensitivity.
A four-device diode stack with a short limiter gives 0.37 %/V at cold and
0.03 %/V at tt.

**Bias wake-up above its 4 us share.** On its own the bias takes 5.2 us at tt,
6.8 us at slow and 5.6 us at cold, because the uncascoded fast-mode feeds leave
a 2 to 5 % error that decays with vbp's own time constant. The macro still wakes
in 10 to 12.5 us at every corner, so the budget is kept as a whole.

Buffer
------

**Wake-up overshoot.** While the output slews up on its 10 uA source the mirror
pulls the first stage's output to vss, so VREF overshot by about 450 mV. A weak
follower on vbn holds that node near 0.1 V, which cuts the overshoot to 260 to
400 mV on the block bench. The overshoot is still open; no row limits it.

**Nulling device too large.** A W=1 L=8 triode (about 60 kOhm) put the crossover
on the plateau above the zero, and the slow corner's margin fell to 39 deg.
W=1 L=4 (25 to 38 kOhm) gives 49.6 to 64.4 deg over the corners.

**Kit devices are subcircuits**, so an instance written with an m prefix is
rejected. Every MOS instance uses an x prefix.

Benches
-------

**Gates that failed open.** The first gates started at ok = 1 and cleared it on
a failed check, and ngspice takes an if on a missing vector as false, so a
missing read-out let the figure through. The bench tests caught it. Every gate
now starts at ok = 0 and one condition over all checks opens it.

**Figures printed beside the gate.** The loop decks printed pm_deg behind a
gate on the operating point only, so a loop that never reached 0 dB left an
empty pm_deg line; the noise deck did the same when its resistor term failed;
and the tail margin, pair 1's drain margin and the bias line sensitivity, which
the project's own rows read, were printed outside the gate, where a dead
circuit could pass them. Every figure that a row reads now stands behind its
deck's gate, which also requires the unity crossing and both noise terms.

**Block and record benches without a gate.** The pnp, pairs, ratios and
2.7 V hold decks printed their figures whatever the circuit did, so a dead
core or bias gave numbers that looked like results. The ratios and realised
gain were also divided out before any check, and a flat read-out aborted the
deck. Each now checks its emitters, vbg or branch currents at every temperature
(the hold deck its bias current) and divides only behind that gate.

**Planted fault that no longer applied.** Adding size reasons to the bias
cell changed the context lines of the start-up fault's patch, and the faults
check then failed with a rejected hunk. The patch was made again from the
current cell, with the same one-line change.

**Loop gain read at 10 Hz.** The loop decks' dc_gain_db was the first point of
a sweep from 10 Hz, 20 dB under the real value. The sweeps start at 0.01 Hz.

**Noise deck aborted.** The supply source had no ac value, and the op's save
list hid the noise vectors. The source carries ac 1, the save list is cleared
before .noise, and the integrated noise is read from the plot that .noise
leaves current, because plot numbers are shared with the ops before it.

**Resistor coefficient out of reach of alterparam.** ngspice cannot alter the
kit's sheet resistance parameter, and a later .param does not override it.
tempco_rtc is a command bench that copies the corner's resistor parameter file
into its run folder with the sheet resistance scaled by a deck parameter.

**Operating points from scratch.** In tempco_rtc every temperature needs a reset,
and the op at -35 C landed in a low-current state (0.32 uA, VREF 0.978 V). The
operating-point decks carry nodesets on the bias's internal nodes; the gate
catches any point that still lands wrong.

**Line step outside the supply range.** The bias line sensitivity was first taken
0.3 V above the corner's supply, 3.9 V at the fast corner, which read 1.4 %/V.
The step now goes toward the middle of 3.0 to 3.6 V.

**Overshoot from a rounded peak.** ngspice keeps a meas result as it prints
it, to seven digits, and the start-up and PD pulse decks divided that peak by
the final VREF. Their overshoot was off by up to half a microvolt over VREF,
0.00004 % (0.01059 % against 0.01062 % on the 1 us ramp at tt). The benches now write their waveforms to
vector files, and model/measure.py takes the figures from the full samples.

**`make` failed on a fresh clone.** The typical, blocks and mismatch targets
run signoff/sisgap.toml, which simulates the drawn core's extraction, but did
not build build/gds/sisgap_core.gds first, so every row gave no value. They
now depend on it; `make` then took 3 min on a fresh clone with an empty HOME.

Bias law for silicon
--------------------

**What the core asks of the bias.** With the bias replaced by an ideal current
I0·(T/300 K)^alpha, the revised core has a valley of low tempco: 35 to 53 ppm/C
at the best single law (2.0 uA, alpha 0.50), rising about 10 ppm/C for each
2.5 % of I0 or 0.04 of alpha off it. The five corners want slightly different
points on the valley (fast and hot a higher current or exponent than slow), so
one law must hold I0 within a few per cent and alpha within a few hundredths
over process, and in both resistor modes.

**Tracking candidate rejected.** A reference built from a PMOS of the pairs'
own bin, whose current is a multiple of that device's specific current, was
tried so that pair 1's inversion coefficient would stay fixed. A gm/Id
extraction of that bin shows its specific current scaling as T^1.39 near an
inversion coefficient of 2 and as T^0.59 in strong inversion, so pair 1 (IC 3
to 4) and pair 2 (strong inversion) need different laws and no single current
holds G: the realised G rose 10 % (alpha 0.7) to 19 % (alpha 1.4) over
temperature, and retuning pair 1 put the zero-TC point at 1.14 V (alpha 0.7)
or 1.09 V (alpha 1.3). A variant with the pair pulled into moderate inversion
reached alpha 0.48 and 11.5 to 17.9 ppm/C where it converged, but it had no
room for the res_xhigh_po, failed to converge at some points at slow and cold,
took about 200 us to settle after PD and had a 4 % current sigma. It was set
aside.

**Triode-dominated beta multiplier chosen.** The loop resistance is four NMOS
triode units, and the res_xhigh_po (w 0.35, l 100) bridges the lower two and
carries about 5 % of the loop current, so the restored coefficient moves the
exponent by only about 0.04 and the sheet spread the current by under 1 %. The
triode gates sit on a six-unit diode stack of the triode's own device type in
strong inversion (about 0.5 V overdrive) at a copy of the core current. That
overdrive grows with temperature nearly as fast as the mobility falls, so the
loop resistance rises about as T^0.55 and the current follows T^0.43 to T^0.46
(restored: T^0.47 to T^0.51, from the bias bench at the five corners). The
kit's 5 V corners move threshold, width and length only, and the stack and the
triodes share them, so I0 stays within 2.05 to 2.10 uA over the five corners.
Two earlier drives failed: the triodes gated from vbn gave alpha 0.86 to 1.14,
because the drive then follows the current, and a 1 um wide drive moved I0 by
+-3.5 % with the width corner.

**Resistor false state.** In series or in parallel, the kit's res_xhigh_po
showed per-point operating points with hundreds of volts up to about 100 kV on
its node, because its body resistance turns negative at large voltage. A PMOS
from the resistor's upper end to vdd, off in normal operation, sinks far more
than the milliampere that state needs, so the state cannot exist; the random
failed tempco points went away with it.

**Bias law retuned to the revised core.** The first cut of the new bias
(alpha 0.39 dropped) gave 71 to 88 ppm/C dropped on the revised core, tilted
toward the cold end. A wider drive unit (2.42 to 3.4 um) with the triode width
retrimmed (3.985 to 4.95 um) raised alpha to about 0.44, and pair 1's width was
then set for the lowest worst case of both modes: 44 um gave 56 to 69 ppm/C,
67 um 44.7 to 56.8, and 58 um (with the larger mirror below) 35 to 53.

**Bias current mismatch.** The first cut's bias current had a sigma of about
6 % (core mirror W=3 L=4), and with VREF moving about 2 mV per 1 % of bias
current it made 10.3 of the 11.8 mV VREF sigma. The new bias first gave 3 %;
its core mirror (4.0 of 5.7 mV at VREF) was then built from three W=12.75 L=10.5
in series, which brought the bias to 3.5 mV and VREF to 4.7 mV over 30
samples, and also sped up the bias.

**Numerical steps in the temperature sweeps.** At the default reltol the core
loop settled up to 1 mV apart between neighbouring temperature points, so a
sweep showed steps that a box measurement reads as tempco. With reltol 1e-5
the largest second difference is below 0.3 mV, which is the bow alone. The
temperature benches set it.

Headroom and supply rejection
-----------------------------

**Tails on their own gate line.** At cold (sf, 3.0 V, -40 C) pair 2's source
sits at VBG + |Vtp| + its off side's overdrive, 2.81 V, and tails at 0.2 V
overdrive kept 0.03 V. The tails now run from vbt near 0.1 V overdrive
(W=160 L=16 units), and pair 1 is wider with pair 2 slightly wider (less V1,
so less V2): 0.14 V of margin at cold. The wider pair raised VREF's sensitivity
to the bias current from 1.75 to about 2.1 mV/%.

**Wide tails lost supply rejection.** A long pfet_g5v0d10v5 in moderate
inversion loses 2.5 to 5 % of its current per volt of drain-source voltage
whatever its length (a two-device stack of L=16 or L=20 gives the same), and
the tails' common change reaches VREF through the 1.5 to 2 mV/% sensitivity:
PSRR fell to 40 to 44 dB. Fix: vbt comes from a reference of three tail units
whose drain sits where the tails' drains sit (behind a copy of pair 1's series
device) and which is diode connected below it, so the tails follow the bias
current whatever vdd does to their drain voltage. At 3.6 V the reference's
series device leaves saturation, so the tails and the reference carry cascodes
whose gate (vbc) sits two PMOS diodes below vdd: in triode at 3.0 V, saturated
at 3.6 V. PSRR is 49 to 63 dB over the corners.

**Drain matching through vbg cut the phase margin.** With the series devices
(the reference's and pair 1's tail) gated from vbg, the core loop had a second
path through the tails and vbt's 25 pF: 3 deg of margin at fast, 24 at hot.
They are gated from e1 instead, sized like pair 2's on side at its current
density.

**Cold supply rejection follows the drain match.** Near the edge of saturation
the tails' conductance changes steeply, so PSRR at cold depended on pair 1's
tail drain matching pair 2's source within about 20 mV: a series device of W=4
gave 11 dB, 4.5 gave 31, 5 gave 44 and 7.5 gave 34. Wider pair 1 and vbt gave
the margin that made this robust (61 dB at cold).

**Pair 1's tail starved later than pair 2's on a slow ramp.** Pair 1's tail
drain now sits at pair 2's source voltage (series device gated by e1), so both
tails starve together and k stays equal to m on a supply ramp.

Wake-up without overshoot
-------------------------

**The off-side load node trailed.** After the tails came on, lb (the off side
of pair 1) charged from pair 1's off-side current alone and trailed la, so the
summing node saw too large a difference and vbg overshot 10 to 30 %. Fix: la
and lb are shorted by an NMOS switch until la passes the level one load unit
reaches at about 1.0 uA, which lies between the assist alone (0.6 uA) and the
shorted level with the tails on (1.6 uA); lb then falls to its final value
instead of trailing. The detector load was sized from forced-equal operating
points at each corner (released at the shorted level and held at the assist
level at all five); a first sizing at 1.2 uA did not release at tt, slow and
cold, which would have held the core at VBG = VBE1.

**Holding vbg low during the short was worse.** Clamping vbg to 0 V together
with the short drove err to its rail, and the release then overshot 50 to
110 %. Only the load nodes are shorted.

**Short PD pulses restarted without the short.** After a PD pulse of 100 ns to
5 us the load nodes were still charged, the detector released at once, and
VREF peaked 7 to 26 % high. Fix: la and lb are discharged in power-down.

**vbg spiked while the tails were off.** The gain stage's PMOS load on vbp
pulled vbg up before any tail current existed, and the folding sources lifted
err, which the Miller capacitor coupled into vbg. The load now runs from vbt,
so the gain stage comes up with the tails.

**Loop too fast for a clean final approach.** Two Miller units gave 46 to 58
deg of phase margin and up to 5 % overshoot of vbg at fast; three give 50 to 61
deg and no visible overshoot, with the slowest unity-gain frequency still
177 kHz (cold).

**vbt slewed too slowly.** vbt carries about 11 pF of effective gate, and 2 uA
took 6 to 13 us to pull it down. The reference is three tail units on a 6 uA
sink.

**Slow start on a 1 us supply ramp.** The bias's start-up leg released early
at -40 C and the core current crept up, so VREF settled 21 us after the ramp at
slow and cold. A stronger kick on vbp did little (vbp went 0.6 to 0.8 V past
final for 1.3 us gained). A start device of L=12 instead of 20 brings the 1 us
ramp to 18.0 us at worst, at the cost of vbp going 57 to 137 mV past final
(1.7 to 2.5 times the final bias current) for about a microsecond, which VREF
does not see; L=10 gave 16.9 us and up to 161 mV, L=14 18.9 us and up to
118 mV.

**Buffer overshoot.** The old buffer's output sources on vbp charged the 10 pF
before the first stage took control, and its PMOS input pair left its range
above about 1.5 V at cold, so VREF rose above vbg (1.47 V at tt, 1.66 V at
fast). The buffer now has a PMOS drive started only by the first stage, NMOS
sinks on vbn, an NMOS input pair beside the PMOS one for the upper range, and a
sense node that holds the drive off until vbn is up.

**Buffer's supply cancellation remembered a fast ramp.** The capacitor from vdd
into the fold cascode's source, which cancels the Miller capacitors' supply
current, charged that node to vdd on a 1 us ramp; it took 10 us to discharge,
and VREF then slewed late and overshot 7 to 11 %. The node is now clamped while
the bias is down.

**Buffer variants.** Cascode compensation (93 to 97 dB of buffer PSRR) ran
away to 3.3 V on wake-up; an NMOS nulling resistor with its gate at vdd turned
off at a 1.6 V input on 3.0 V and oscillated; a full cascode under the
cancellation capacitor put a 1.2 MHz pole in the path; the drive at a quarter
of the load's current density gave 0.4 to 0.6 mV of systematic offset, removed
by cascoding the load.

Wake-up after a short PD pulse
------------------------------

Figures in this section come from the extracted core with the other blocks as
schematics. The trials ran a PD train deck outside the project's benches
(pulses of 0.1 to 5 us in one run, 40 us on between them, 10 pF, PD through
1 kOhm), which agreed with the pdpulse bench to 0.01 us where both ran. The
final figures are from `signoff sim` of the pdpulse, wakeup and startup
benches at the five corners.

**Wake-up after a short pulse missed 20 us.** In operation xmsense holds the
start node at 0 V. A PD pulse empties the bias and core_n falls, so xmsense
lets go, but start then recharges only through the weak chain, about
0.23 V/us at cold. When PD fell after a pulse of 0.1 to 5 us, start was still
near 0 V (-0.02 V at cold after 0.5 us), so the start-up leg injected nothing
and the bias waited for the chain. The pdpulse_wakeup row gave 17.9 to
21.6 us at cold (five of its six pulses over 20 us) and up to 20.6 us at
slow; a long power-down leaves start at vdd, which was the only case the
wakeup row ran. Fix: a PMOS switch (xmsureset) holds start at vdd whenever en
is low, so the leg injects after a pulse of 100 ns or longer, the shortest
that the pdpulse row runs.

**The reset start overshot VREF by 5.7 %.** With only the switch added, VREF
peaked 5.7 % above final after a 100 ns pulse at slow and 4.4 % at cold.
xmsense (W=10 L=2) released start only after core_n had passed its final
value, so the bias current overshot, vbn rose about 0.25 V past final and vbt
sank 0.14 V below it for several microseconds. After a long power-down the
core comes up too slowly for this to show, but after a short pulse the pnp
emitters are still charged and VREF followed the tails' excess current. In
test runs with vbt or vbn clamped at their final values the peak fell to
0.21 % and 0.10 %; a stronger cascode-gate branch (cas_p at 2 uA) changed
nothing. Fix: xmsense W=40 L=1, which releases start well below core_n's
final value. Peak 0.25 % at slow and 1.07 % at fast.

**The wide sense device slowed the 1 us supply ramp.** Its larger drain
junction lowered start at the end of the ramp (1.33 V against 1.53 V at
cold), and the earlier release left the bias creeping up: start-up in 21.9 us
at slow and 22.0 us at cold. Intermediate sense devices missed one side or
the other (W=10 L=1: 20.0 us at cold, 3.6 % peak at slow; W=20 L=1: 20.8 us,
1.4 %; W=20 L=2: 19.5 us, 4.0 %), and shorter start devices (L=8 and L=6)
brought the ramp to 18.1 and 13.5 us at cold but sent the peak after 100 ns
pulses to 6.1 and 7.0 % at slow. Fix: the coupling device on start grows
from 24 to 128 um2 (W=16 L=8), which lifts start to about 2.1 V at the end of
the ramp. Start-up in 17.0 us at cold and 17.8 us at slow.

**A 100 ns pulse left vbp and vbt half reset.** With the larger coupling
device the peak after a 100 ns pulse rose again to 3.5 % at slow, while
0.3 us and longer pulses stayed near 0.2 %. The W=2 PD switches took vbp only
to 2.16 V and vbt to 2.07 V within the pulse, so the bias restarted from half
way. Fix: W=8 switches on vbp and vbt (2.68 and 2.56 V at the end of the
pulse, 2.9 V 20 ns later). Peak 0.25 % at slow.

**Start reset by an NMOS follower, set aside.** Resetting start to one NMOS
threshold below vdd, with the old sense device, kept the 1 us ramp at 18.6 us
and the peak below 1.2 %, but the weaker injection slowed every wake-up:
11.7 to 14.7 us after pulses at slow and 13.8 us after a long power-down.

**Result.** `signoff sim` at the five corners: wake-up after pulses of 0.1
to 5 us in 8.4 to 10.6 us (worst at fast after 100 ns), peak after a pulse at
most 1.08 %; wake-up from a long power-down 9.4 to 12.1 us, peak at most
0.24 %; start-up after a 1 us ramp 11.7 to 17.8 us (slow); power-down current
27.7 nA with PD at vdd and 35.1 nA at 0.7 VDD; supply current 45.1 uA. PSRR
(49.6 to 62.6 dB), VREF and the noise estimate (200.6 uVrms) did not move.
Over 20 fixed-seed mismatch samples at cold after a 0.5 us pulse (`signoff
sim signoff/sisgap.toml pdpulse --corner cold --samples 20 --at pulse=5e-7`)
the wake-up took 8.5 to 9.4 us, with peaks of 0.11 to 0.27 %.

Runs outside CI
---------------

**Mismatch, 200 samples** (`make mismatch`, seeds 1 to 200, extracted core,
tt, after the start-up change of "Wake-up after a short PD pulse", which added
devices and so moved every seed's draws): sigma 5.59 mV, mean 1.1851 V,
lowest sample 1.1689 V (sample 97, 16.2 mV or 2.9 sigma below the mean),
highest 1.1973 V. The 30-sample figure of the same run's cells is 5.13 mV
(vref_sigma row).

**Mismatch by group** (30 fixed seeds each, every other device without
mismatch, schematic, tt), VREF sigma in mV: bias 3.2 (of it the core mirror
1.7, 4.0 before the resize), pair 1 2.5, tail ratio 1.7, loads 1.5, buffer 1.3,
folding sources 1.2, pair 2 1.1, assist 1.1, folding mirror 1.0, m mirror 0.9,
pnp sources 0.7, pnp 0.4, bias resistor 0.1, gain stage 0.0.

**Crossings** (`make crossings`, schematic, each block's shortest bench at the
crossings of the specification's ranges; fs_hot is fs, 3.6 V, 85 C, low R):

.. list-table::
   :header-rows: 1

   * - Crossing
     - VREF, V
     - Tempco, ppm/C
     - Tail margin, V
     - Pair 1 drain margin, V
     - PSRR, dB
     - Core PM, deg
     - Buffer PM, deg
     - Wake-up, us
   * - ss, 3.0 V, 85 C, R high
     - 1.1824
     - 45.9
     - 0.185
     - 0.199
     - 53.3
     - 52.0
     - 81.6
     - 11.7
   * - ff, 3.0 V, -40 C, R low
     - 1.1745
     - 48.9
     - 0.278
     - 0.661
     - 68.1
     - 56.4
     - 80.2
     - 8.9
   * - ff, 3.0 V, -40 C, R high
     - 1.1795
     - 45.5
     - 0.278
     - 0.669
     - 68.3
     - 56.7
     - 80.0
     - 9.0
   * - ff, 3.6 V, 85 C, R high
     - 1.1784
     - 49.1
     - 0.686
     - 0.153
     - 54.4
     - 53.5
     - 69.0
     - 10.9
   * - ss, 3.0 V, -40 C, R low
     - 1.1794
     - 48.9
     - 0.185
     - 0.706
     - 62.3
     - 58.2
     - 81.1
     - 10.5
   * - ss, 3.0 V, 85 C, R low
     - 1.1765
     - 48.9
     - 0.185
     - 0.186
     - 53.3
     - 51.7
     - 81.6
     - 11.6
   * - sf, 3.0 V, 85 C, R low
     - 1.1754
     - 39.0
     - 0.148
     - 0.285
     - 58.9
     - 54.7
     - 82.0
     - 11.6
   * - sf, 3.6 V, -40 C, R high
     - 1.1808
     - 46.8
     - 0.746
     - 0.811
     - 54.8
     - 61.7
     - 75.5
     - 8.6
   * - fs, 3.0 V, -40 C, R high
     - 1.1817
     - 71.4
     - 0.316
     - 0.570
     - 67.1
     - 53.4
     - 75.9
     - 8.6
   * - fs, 3.6 V, 85 C, R low
     - 1.1684
     - no figure
     - 0.641
     - 0.041
     - 55.0
     - 51.0
     - 67.1
     - 9.6

Every crossing works and keeps its overshoot below 1.1 %, with one miss. At fs
(fast PMOS, slow NMOS) and 85 C pair 1's on-side drain comes within 0.04 V of
leaving saturation, because the slow NMOS loads raise la while the fast PMOS
and the low VBE2 lower e2 + |Vtp|; VREF bends at the hot end (a 0.58 mV step,
so the tempco bench gives no figure; the box of the points is about 87 ppm/C).
Three attempts were recorded: loads and m mirror of W=30 (0.12 V of drain
margin, but the 1 us supply ramp then settles in 20.2 us at slow on the
schematic), W=30 with a stronger start device (L=10: 19.3 us, no room for
extraction) and W=40 (0.18 V, 23 us). The wider loads slow the charging of the
load nodes, which sets the ramp time. The case is listed as unmet. fs at -40 C
gives 71.4 ppm/C, inside the limit and above the 60 ppm/C target. The
wake-up column was run again after the start-up change of "Wake-up after a
short PD pulse" (the wakeup bench at each crossing); the other columns are
from the run before that change, which does not act on a settled bias.

**Wake-up with pair 1 offset by 3 sigma** (`make offset`, slow corner,
schematic, +-1.7 mV on xm1a, 3 sigma of a W=58 L=16 pair): VREF 1.1914 and
1.1773 V against 1.1844 V without offset, wake-up 10.6 and 10.5 us, peaks
0.06 % above final. The deck first still carried pair 1's earlier W=70 in its
threshold term and its 1.5 mV step, which is 2.7 sigma for W=58. Both now
follow the drawn width.

**Supply held at 2.7 V** (`make hold`, schematic): below the stack that pair
2 needs (about 2.85 V at -40 C) the tail reference loses its drain headroom,
vbt falls, and the gain stage's load, which runs from vbt, pulls vbg to the
rail: vbg 2.43 V and VREF 2.43 V at cold, 2.45 V at slow. The reference is not
valid below the supply range. On a 1 ms ramp it recovers before VDD reaches
3.0 V (peak 0.05 % above final from 3.0 V on, startup_overshoot row).

**PD trip point** (`make pd-trip`, schematic): PD swept from 0 to VDD and
back in steps of 0.005 VDD, en read at half of VDD. It trips at 0.443 VDD at
tt, 0.448 at slow, 0.422 at cold, 0.452 at ss_hot and 0.442 at ff_rhigh_hot,
the same in both directions (the input has no hysteresis), so VIL = 0.3 VDD
and VIH = 0.7 VDD keep at least 0.12 VDD. A first version stepped 0.002 VDD and
took over 11 minutes a corner, because every point of a dc sweep of the whole
macro needs gmin stepping.

**Supply steps on the model** (`make model-records`, model fitted at tt on
the schematic): VDD stepped between 3.3, 3.6 and 3.0 V every 1.5 ms with 1 us
edges over 10.5 ms. VREF moves 1.87 mV/V between the 3.0 V and 3.6 V levels,
the settled levels span 1.12 mV, and VREF never falls below 1.1839 V. The
model carries only the static supply term, so the steps show no transient.
The 1.87 mV/V is the model's and understates the transistors' DC line
sensitivity at tt.

**PD toggle train, model and transistors** (`make model-records`, model
fitted at slow on the schematic, the same train on the schematic): eleven
wake-ups, after off-times of 100 ns to 10 us and a first one from a long
power-down, each with 40 us on. The transistors settle to 0.5 % in 7.7 to
8.8 us after the off-times and in 10.5 us after the long power-down, the model
in 7.9 to 9.1 us and 10.6 us, at most 0.29 us apart on any wake-up. The
transistors peak 0.34 % above final; the model has no overshoot mechanism, so
the PD pulse row on the transistors stands for that figure. Before the
start-up change the model gave 8.2 to 11.3 us on this train, the shortest
after the shortest off-times, while the transistors took up to 20.6 us after
a 0.5 us pulse at slow (extracted core).

Layout
------

**Latch-up reach.** Magic's full rules want every diffusion point within 15 um
of a tap contact in its own well, which KLayout's deck does not check; shared
two-finger islands of the W=160 tails gave 12 LU.3 errors. The tails and pair
1 use one finger per island with tap columns between islands, and the folding
sources fingers of 24 with taps above and below. The assist (W=29) cannot be
split into fingers of its own bin, so each of its devices has its own island.

**Extracted load nodes.** The schematic's wire estimates (30 fF on la and lb)
left out the gate heads and contact bands of the 12 and 9 gates at L=20 on
those nodes: la extracts at 195 fF and lb at 168 fF; tracks that first ran the
full length of every row had given 393 and 361 fF. The estimates were removed
from the schematic once the core was drawn, because the extracted netlist
replaces it in every bench.

**Extraction renumbers devices.** Benches that read the core's devices by name
(tail margins, pair 1's threshold) lost them on the extracted core. The dc and
tempco benches now place probe copies of a tail unit and of pair 1's devices
beside the macro, at the core's node voltages, and the ratios bench runs on the
schematic in records/records.toml.

Behavioural model
-----------------

**A plain power law of the overdrives left 2.3 mV.** The first fit gave pair
1's and pair 2's effective overdrives v1 and v2 a power law of T, fitted to
the transfer curves at six temperatures. At tt on the extracted core the
model then missed the transistors by 2.3 mV at 85 C and 1.0 mV at -40 C,
because both overdrives bend with temperature (the local exponent of v2 falls
from 0.69 at -40 C to 0.53 at 85 C), and the error sits in G, which
multiplies it by delta VBE. Fix: the exponent runs with ln(T/t0), one more
term each; the power laws then fit within 0.06 % and the model stays within
0.45 mV at tt (model bench, `signoff sim`, extracted core).

**The model gave NaN before the first iteration.** The PD input's transition
width was a fraction of V(VDD), which is 0 V at ngspice's first Newton
iterate, so the division made every node NaN and gmin and source stepping
failed. The width now uses VDD floored at 1 V.

**The wake-up delay from two crossing times came out long.** The delay and
the core's time constant were solved from the transistors' 50 % time and
their 0.5 % settling time, but the bias node and the buffer round the delay's
corners, and the model woke 1.2 to 2.8 us later than the transistors (tt and
hot). A single correction overshot (13.8 us became 8.9 us against 11.0 us at
hot), because the bias node's time constant scales with the delay. The flow
now moves the delay by secant steps until the model is within 2 %, and gives
no figure after six steps.

**The model sat 53 uV low.** The smooth steps that start the core once the
bias is up, and that fade VREF below the supply range, had widths of 0.05
and left exp(-10) of their input on VREF even when settled, at every supply.
The test of the compiled model against the same equations in Python caught
it. Both widths are now 0.025 (exp(-20)).

**A record window started after its edge.** The PD train cut each wake-up
from the first sample after the PD edge, so the settling function found the
edge outside its data and the record failed. Each window now starts 100 ns
before its edge.

**The model woke too soon after short off-times.** Once the bias restarted
after pulses of 100 ns and longer, the transistors woke sooner after a short power-
down than after a long one (8.4 us after 100 ns, 11.7 us from a long one at
slow, extracted core), because the pnp emitters and the pairs' sources keep
their charge. A first model let its core node keep part of its value through
the power-down and restart from it. Fitted to the 1 us pulse, it woke 1.5 us
before the transistors after 100 ns and 1.4 us after them at 10 us (PD train,
slow, schematic): the restart from a held value shortens the settling by a
logarithm, while the transistors' lead changes little between 0.1 and 10 us. A
second form lowered the core's start threshold by hold_gain times a held
state; the held state rose during every wake-up and moved the threshold under
it. At fast, where the transistors wake later after a short pulse and
hold_gain is negative, a hold_gain of -0.17 moved the wake-up from a long
power-down from 9.4 to 11.1 us, and in the copy with the planted bias fault
the flow could not fit both, so the model bench gave no figure. The model now
parks the bias node in power-down at hold_gain times a held state, which
follows the core while it runs, keeps its value while the bias starts and
leaks away with tau_hold in power-down, so the bias starts ahead or behind
after a short power-down and the wake-up from a long one does not depend on
hold_gain. On the train the two are at most 0.29 us apart.

**Transfer points are gated.** A loop that rails under the test current would
still give points for the pair fits, so each point must have delta VBE within
5 to 250 mV and VBG - VBE1 within 0.01 to 1.2 V, and the fits must hold them
within 2 mV (worst seen 0.50 mV, hot), or the model bench gives no figure.

**Transfer sweeps.** A nested `.dc` sweep of the test current and the
temperature ran for minutes and took gmin stepping at every point. The pairs
bench now runs one temperature sweep on a 25 C grid for each of eight test
currents, with the closed loop's own point added at the same temperatures.

**Choice of the model-moving fault.** One of the eight Q2 units left
unconnected moves delta VBE by VT ln(8/7) and VREF by about 14 mV, but the
tempco only to 61 to 76 ppm/C over the corners (schematic, per-point
temperature loop), too close to the limit for a fault that must fail every
time, and a second unit takes VREF out of the benches' band. The planted fault
moves the bias resistor's tap from two triode units to one
(tests/faults/bias_resistor_tap.patch): the bias current then follows
another law, the fit carries it into the model, and the model's tempco reads
87.7 ppm/C at fast (model bench in a patched copy, extracted core) while the
model still follows the transistors within 0.33 mV.
