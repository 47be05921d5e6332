Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
and once more by reading the plan against the specification. Each finding
below has its failing case, its severity, the fix or the reason for none, and
the bench, row or run that covers it. Status is from the sign-off run of the
schematic at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - G = 5.2 assumed for the small pnp unit gives VREF 1.35 V and 320 ppm/C
     - blocker
     - W3p40L3p40 units, Q1 at 1 uA; the pnp bench gives the zero-TC gain for a
       steady G (5.21 at tt), and pair 1's width is set by the tempco sweep
     - pnp bench; dc and tempco rows
     - held at tt
   * - R2
     - pair 2's tail out of headroom, hot or cold, at 3.0 V
     - blocker
     - every PMOS source near 0.2 V overdrive, hot and cold corners in the lock
     - dc prints the tail margin; tail_headroom row over the tempco sweep
     - open at cold (0.029 V)
   * - R3
     - pair 1 in moderate inversion, so G follows the bias current
     - blocker
     - bias law near T^0.42 from a triode nfet in series with res_xhigh_po,
       which holds pair 1's inversion coefficient; G still moves 5.6 % over
       temperature
     - pairs bench; tempco row at five corners
     - open at four corners
   * - R4
     - ngspice drops res_xhigh_po's temperature coefficient
     - serious
     - none yet: VREF moves 1.65 mV per 1 % of bias current
     - tempco_rtc bench and tempco_restored_tc row, in CI
     - open (250 to 264 ppm/C)
   * - R5
     - pair 1's on-side drain leaves saturation when hot
     - serious
     - loads and m mirror at 0.25 V overdrive
     - pair1_drain_margin row, at least 0.1 V
     - held (0.137 V at fast)
   * - R6
     - planned lengths have no model bin
     - serious
     - devices longer than 20 um are series stacks
     - every bench runs without a model-name error
     - held
   * - R7
     - mismatch budget understated the tail ratio
     - serious
     - revised sizes: tail units 768 um2, loads 1320 um2, pair 1 704 um2
     - vref_sigma row; a 200-sample run outside CI
     - held (9.1 mV); the 200-sample run is pending
   * - R8
     - the off-side load node charges from tens of nA on wake-up
     - serious
     - matched 0.6 uA into both load nodes at all times
     - wakeup row at five corners; 3-sigma offset run outside CI
     - held (12.5 us worst); the offset run is pending
   * - R9
     - the bias current follows VDD through an uncascoded mirror
     - serious
     - cascoded beta multiplier, 0.03 to 0.37 %/V
     - bias_line row; psrr row at five corners
     - bias held; psrr open at cold (21 dB)
   * - R10
     - a dead or stuck circuit passes rows
     - serious
     - every bench gates its figure on VREF, bias current and the start-up leg
     - planted fault: the start-up leg left on must fail vref_typical
     - held
   * - minor
     - small pnp at 4 uA adds high injection to delta VBE
     - minor
     - large unit at 1 uA
     - pnp bench
     - held
   * - minor
     - tempco terms used 11.0 of 11.25 mV with 3 mV of curvature
     - minor
     - budget re-allocated; the bow measures 9 mV at tt
     - tempco row
     - open at four corners
   * - minor
     - pnp shot noise missing from the noise budget
     - minor
     - .noise includes it; the resistor is added by hand
     - noise row (stretch)
     - 208 uVrms, stretch missed
   * - minor
     - with PD at VIH the first inverter conducts
     - minor
     - supply bench drives PD to the rail; narrow first PMOS
     - ipd row
     - held (2.7 nA)
   * - minor
     - a 30-sample sigma is known to about 13 %
     - minor
     - 200-sample run outside CI
     - mismatch_200 in signoff/pending
     - pending
   * - second review, 1
     - tempco judged with a flat resistor, silicon misses 75 ppm/C
     - serious
     - none yet, as R4
     - tempco_restored_tc row, in CI
     - open
   * - second review, 2
     - pair 2's headroom at the slowest PMOS at 3.0 V
     - serious
     - none yet; the worst point is -40 C at the cold corner, not 85 C
     - tail_headroom row over the tempco sweep at every corner
     - open at cold
   * - second review, 3
     - holding the load nodes equal gives a stable state at VBG = VBE1
     - serious
     - nothing is held equal; the assist is a permanent matched current
     - restart row: a start from vbg at vbe1 with equal load nodes
     - held
