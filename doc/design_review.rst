Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
once more by reading the plan against the specification, and a third time
after the first cut was simulated at the five corners (findings R11 to R19),
and again after the first release (R20 to R29). The fixes of R20 to R29 are
not built in this revision, so those rows are open and their parts stand in
the pending list. Each finding below has its failing case, its severity, the
fix or the reason for none, and the bench, row or run that covers it. Status is from the
sign-off run of this revision, with the core drawn and extracted
(capacitance only) and the other blocks as schematics, at the five corners.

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
     - W3p40L3p40 units, Q1 at 1 uA; the pnp bench gives the zero-TC gain, and pair 1's width is set by the tempco sweeps of both resistor modes
     - pnp bench; dc and tempco rows
     - held: VREF 1.1845 V at tt
   * - R2
     - pair 2's tail out of headroom, hot or cold, at 3.0 V
     - blocker
     - tails on their own gate line at about 0.1 V overdrive, pair 1 wider so that pair 2's overdrive falls; hot and cold corners in the lock
     - tail_headroom row over the tempco sweep; dc prints both tails' margins
     - held: 0.148 V at cold
   * - R3
     - pair 1 in moderate inversion, so G follows the bias current
     - blocker
     - a bias whose value and law hold over process: triode-dominated beta multiplier, I0 within 2.05 to 2.10 uA, T^0.43 to T^0.46
     - bias bench; tempco row at five corners; the pairs bench's realised G and transfer curves at every corner, which the model's fit reads
     - held: 39.0 to 52.6 ppm/C
   * - R4
     - ngspice drops res_xhigh_po's temperature coefficient
     - serious
     - the resistor carries about 5 % of the bias loop current, so the restored coefficient moves the exponent by about 0.04
     - tempco_rtc and bias_rtc benches, tempco_restored_tc row
     - held: 34.9 to 45.3 ppm/C
   * - R5
     - pair 1's on-side drain leaves saturation when hot
     - serious
     - loads and m mirror at 0.25 V overdrive
     - pair1_drain_margin row, at least 0.1 V
     - held: 0.140 V worst
   * - R6
     - planned lengths have no model bin
     - serious
     - devices longer than 20 um are series stacks; drawn fingers stay in the schematic device's bin
     - every bench runs without a model-name error; LVS of the drawn core
     - held
   * - R7
     - mismatch budget understated the tail ratio
     - serious
     - tail units of 2560 um2; the bias core mirror resized, which was the largest source
     - vref_sigma row; 200-sample run outside CI
     - held: 5.13 mV (30 samples); 5.59 mV over 200 samples of the extracted core
   * - R8
     - the off-side load node charges from tens of nA on wake-up
     - serious
     - matched assist current into both load nodes, and the load nodes shorted until pair 1's current arrives
     - wakeup row at five corners; 3-sigma offset wake-up outside CI
     - held: 12.1 us worst; offset run 10.6 us at slow on the schematic
   * - R9
     - the bias current follows VDD through an uncascoded mirror
     - serious
     - cascoded bias mirrors, 0.013 to 0.022 %/V
     - bias_line row; psrr row at five corners
     - held: psrr 49.6 dB worst
   * - R10
     - a dead or stuck circuit passes rows
     - serious
     - every bench gates its figures on the operating point it needs (VREF, bias current and start-up leg for the macro's rows, the emitters for the core alone, emitters, vbg or branch currents for the block and record benches)
     - planted fault: the start-up leg left on must fail vref_typical, and gate tests on dead fakes for every deck except wakeup_offset and bias_rtc, whose gates repeat those of the wakeup and bias decks and have no tests of their own
     - held
   * - R11
     - no balance point on a slow supply ramp, pair 2's tail starving first
     - serious
     - pair 1's tail drain sits at pair 2's source (series device gated by e1), so both tails starve together; the tails follow a drain-matched reference
     - startup and startup_overshoot rows at 1 us and 1 ms; the 2.7 V hold at cold outside CI
     - held: overshoot 0.10 % worst; held at 2.7 V, below the range, VREF rails at 2.43 V (recorded)
   * - R12
     - Q1's current is not a headroom lever
     - serious
     - headroom from the tails' overdrive and from a wider pair 1
     - tail_headroom row; psrr at cold
     - held: 0.148 V and 61.1 dB at cold
   * - R13
     - a bias that tracks pair 1's specific current has the wrong law
     - serious
     - tracking candidate built and set aside (G rose 10 to 19 % over temperature, zero TC at 1.09 to 1.14 V); triode-dominated bias chosen
     - bias and bias_rtc benches print the fitted exponent; candidates recorded in the design notes
     - held: T^0.43 to T^0.46, restored T^0.47 to T^0.51 (0.508 at cold, listed)
   * - R14
     - the temperature-coefficient budget did not close
     - serious
     - bias value and law held over process, the law retuned to the revised core, pair 1 set for the lowest worst case of both modes
     - tempco and tempco_restored_tc rows at every corner
     - held: worst 52.6 ppm/C over both
   * - R15
     - hysteresis does not cut the power-down current at VIH
     - serious
     - the PD-gated input device is long and has a series limiter
     - ipd_vih row at fast, PD at 0.7 VDD
     - held: 35.1 nA
   * - R16
     - VREF overshoots on wake-up and after PD pulses
     - serious
     - load-node equaliser, gain stage load on the tail line, three Miller units, load nodes discharged in power-down, new buffer that cannot pull VREF up on its own
     - wakeup_overshoot and pdpulse_overshoot rows
     - held: 0.24 % and 1.08 % worst
   * - R17
     - the restart bench did not force the state it names
     - serious
     - switches hold vbg at VBE1 and short the load nodes for 10 us while the bias runs, then release
     - restart row at every corner
     - held
   * - R18
     - the start-up row was blind inside a slow ramp
     - serious
     - the bench takes VREF's peak from the time VDD passes 3.0 V
     - startup_overshoot row
     - held
   * - R19
     - a temperature sweep can step between operating states
     - serious
     - the steps were numerical (reltol 1e-3); the temperature benches run at 1e-5 and give no figure for a second difference above 0.5 mV or a point where VREF differs from VBG by more than 5 mV
     - tempco and tempco_rtc gates
     - held: largest step 0.1 mV
   * - R20
     - current pushed into VREF drives it up to the drive devices' drain junctions, because the output stage sinks a fixed 8.5 uA
     - serious
     - class-AB output stage, not built
     - load bench, not built
     - open
   * - R21
     - a supply dip to 2.7 V at cold or slow sends VREF near 2.4 V instead of low
     - serious
     - fail-low circuit, not built; the datasheet asks for PD high below 3.0 V
     - dip bench, not built; make hold records the railed state
     - open
   * - R22
     - the tempco limit holds per part but is judged on nominal devices only
     - serious
     - tempco over 30 samples and re-centred ratio groups, not built
     - tempco row over samples, not built
     - open
   * - R23
     - the m mirror, the folding mirror and pair 2 do not cancel gradients as drawn
     - serious
     - new device orders and one island for each pair-2 device, not built
     - centroid test, not built; core DRC and LVS
     - open
   * - R24
     - model_vref restates the running loop, so no fault can fail it
     - serious
     - parameters from open-loop block benches, not built
     - model_vref as a prediction, not built
     - open: 0.50 mV is a fit residual
   * - R25
     - six TRIM input stages at VIL would break the power-down limit
     - serious
     - TRIM stages footed by en; TRIM is not built
     - ipd with every TRIM pin at VIL and VIH, not built
     - open, no TRIM port
   * - R26
     - the six-bit trim range is asymmetric
     - moderate
     - at least 25 mV each side at every corner; trim not built
     - 64-code sweep, not built
     - open
   * - R27
     - the netlist_label pending row blamed the tool for a correct label
     - moderate
     - the row no longer starts with tool:; the datasheet's source column is not yet read from the run
     - pending list
     - partly
   * - R28
     - the measurement code accepts a cut tempco or transient record
     - moderate
     - span and stop checks, not built
     - cut-record cases, not built
     - open
   * - R29
     - pd_trip, tau_off, vdd_min and slew_rate are silent model defaults
     - moderate
     - tau_off stated in the model with its reason; the other three not yet
     - model text
     - open for three
   * - PD pulse
     - after a PD pulse of 0.1 to 5 us the start node stayed low: wake-up 21.6 us at cold
     - serious
     - start held at VDD in power-down, released earlier
     - pdpulse_wakeup row
     - held: 10.6 us worst
   * - Ramp window
     - VREF near its high rail at 3.0 V after ramps around 100 us (cold, slow); PD pulses under 100 ns overshoot over 5 %
     - minor
     - datasheet states both; PD high at least 100 ns
     - none
     - open
   * - minor
     - small pnp at 4 uA adds high injection to delta VBE
     - minor
     - large unit at 1 uA
     - pnp bench; dvbe_error row of the drawn core
     - held
   * - minor
     - tempco terms used 11.0 of 11.25 mV with 3 mV of curvature
     - minor
     - budget re-allocated after the ideal-bias map
     - tempco row
     - held
   * - minor
     - pnp shot noise missing from the noise budget
     - minor
     - .noise includes it; the resistor is added by hand
     - noise row (stretch)
     - 200.6 uVrms at tt, stretch missed by a hair
   * - minor
     - with PD at VIH the first inverter conducts
     - minor
     - series-limited input stage
     - ipd_vih row
     - held
   * - minor
     - a 30-sample sigma is known to about 13 %
     - minor
     - 200-sample run outside CI (make mismatch)
     - design notes
     - run: 5.59 mV, worst sample 2.9 sigma
   * - minor
     - the permanent assist raises the m mirror's mismatch share, and the folding parts were missing from the table
     - minor
     - contributions measured group by group, the largest resized
     - design notes
     - run: table recorded
   * - minor
     - the kick's and the start-up chain's comments gave one value where they vary eightfold
     - minor
     - the kick and fast mode are gone; the new bias's comments state ranges
     - bias cell
     - held
   * - second review, 1
     - tempco judged with a flat resistor, silicon misses 75 ppm/C
     - serious
     - as R4
     - tempco_restored_tc row
     - held
   * - second review, 2
     - pair 2's headroom at the slowest PMOS at 3.0 V
     - serious
     - as R2 and R12
     - tail_headroom row
     - held
   * - second review, 3
     - holding the load nodes equal gives a stable state at VBG = VBE1
     - serious
     - the equaliser releases at the shorted level, which lies above its threshold at every corner, so it cannot hold
     - restart row; forced-equal operating points at each corner in the design notes
     - held
