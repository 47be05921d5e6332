Design notes
============

Each entry is a failure met while building sisgap, with its cause and the fix.
Figures come from the schematic in ngspice at the typical corner unless a
corner is named.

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
53 ppm/C but put VREF at 1.16 to 1.17 V. Open; listed in signoff/pending.

**Bias resistor's real coefficient.** With the kit's tc1 and tc2 restored, the
TC is 250 to 264 ppm/C at every corner. VREF moves 1.65 mV for each 1 % of bias
current (measured with a 20 mV threshold step of the triode), mostly through
the realised G, and the real res_xhigh_po raises the current's swing over
temperature by about 25 %. Open; listed.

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
and the buffer's own slewing overshoot adds to it. No row limits it; open.

**Folding pole at the crossover.** The folding mirror first used 1320 um2
devices at 1 uA. Its pole sat near the 300 kHz crossover and the core loop's
margin was 44.7 deg. Fix: 330 um2 devices; 50.5 deg at tt and 46.2 deg at hot.

**Supply rejection through the tails.** A W=48 L=16 tail's current rises
2.5 %/V with its drain-source voltage, which moves pair 1's inversion
coefficient and so G: 3.2 mV/V (50 dB) at tt with an ideal bias. Cascoding pair
2's tail does not fit the 3.0 V headroom. At cold the tail is 0.03 V from
saturation and PSRR falls to 21 dB. Open; listed.

**Headroom at cold.** Widening pair 2 (W 7 to 9) buys about 0.08 V of tail
margin at cold, but pair 1 must then be so wide that it is in weak inversion and
its realised gain saturates: W1 = 64 um gave only VREF = 1.159 V. Open; listed.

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
