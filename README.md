# sisgap

sisgap is a bandgap voltage reference hard macro for SKY130. It gives about
1.18 V, untrimmed, on the 3.3 V analog rail (3.0 to 3.6 V) of an image-sensor
chip, where it feeds the column ADC ramps and bias lines with up to 10 pF. A
power-down pin, PD, turns it off and it wakes up in a specified time. The gain
that scales the PTAT term is not a resistor ratio: a PMOS pair takes the pnp
pair's delta VBE, a second PMOS pair closes the loop between VBE1 and the
output as the inverse function, and the ratio of the two pairs' sizes and tail
currents sets the gain (an F-F-1 transconductor pair). Every device is a
g5v0d10v5 MOS or a pnp_05v5, with one res_xhigh_po in the bias.

```text
 PD ──► sisgap_bias ──► vbp, vbn, vbt, vbc, en, enb to every block

        sisgap_core                      sisgap_gain         sisgap_buffer
       ┌──────────────────────────┐     ┌─────────────┐     ┌───────────────┐
       │ Q1 : Q2 pnp, 1 : 8 units │     │ common      │     │ two-stage     │
       │ pair 1 takes delta VBE   │ err │ source with │ vbg │ Miller, unity ├──► VREF
       │ m mirror, folding pair   ├────►│ Miller      ├──┬─►│ gain, 10 pF   │
       │ pair 2 takes VBG - VBE1  │     │ capacitor   │  │  └───────────────┘
       └────────────▲─────────────┘     └─────────────┘  │
                    └──────────── vbg ───────────────────┘
```

The bias is a beta multiplier whose loop resistance is four NMOS triode units,
with the res_xhigh_po carrying about 5 % of the loop current, so the resistor's
sheet spread and real temperature coefficient move the current only a little.
The tails run from their own gate line (vbt) near 0.1 V overdrive, set by a
reference whose drain sits where the tails' drains sit, for headroom at 3.0 V
and -40 C and for supply rejection. The bias's start-up node is held at VDD in
power-down, so the bias restarts alike after a PD pulse of 100 ns or longer;
a shorter pulse leaves the bias lines part way to VDD and VREF can overshoot
by more than 5 %, so PD is kept high for at least 100 ns. On a
wake-up the core's load nodes stay shorted until pair 1's current has arrived,
so the output approaches its final value from below.

## Results

Figures from the sign-off run at revision eed7033, whose circuits, benches and
model this revision keeps (`make signoff`, both configurations), table in
build/signoff/sisgap/spec/table.md. The core is
drawn and its extracted netlist (capacitance only) replaces its schematic in
every bench; the bias, gain stage and buffer are schematics with junction areas
and estimated wire loads. The five corners are those of the specification's
lock: tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, high R and C), fast (ff,
3.6 V, 85 C, low R and C), hot (ff, 3.0 V, 85 C, low R and C) and cold (sf,
3.0 V, -40 C, low R and C).

| Figure | Limit | tt | Worst | Source |
|---|---|---|---|---|
| VREF | 1.17 to 1.25 V at tt, 1.15 to 1.27 V | 1.1845 V | 1.1716 V, hot | extracted core |
| Temperature coefficient, box, -40 to 85 C | 75 ppm/C | 43.5 | 52.6, fast | extracted core |
| Temperature coefficient, resistor coefficient restored (own row) | 75 ppm/C | 39.2 | 45.3, cold | extracted core |
| VREF sigma, 30 mismatch samples | 10 mV | 5.13 mV | | extracted core |
| PSRR at 1 kHz | 45 dB | 49.7 dB | 49.6 dB, hot | extracted core |
| Wake-up to 0.5 % into 10 pF | 20 us | 10.3 us | 12.1 us, cold | extracted core |
| Wake-up overshoot (own row) | 5 % | 0.10 % | 0.24 %, fast | extracted core |
| Wake-up after a PD pulse of 100 ns to 5 us (own row) | 20 us | 9.7 us | 10.6 us, fast, 100 ns | extracted core |
| Overshoot after a PD pulse of 100 ns to 5 us (own row) | 5 % | 0.74 % | 1.08 %, fast, 100 ns | extracted core |
| Start-up after a 1 us or 1 ms supply ramp | 20 us | 13.9 us | 17.8 us, slow, 1 us | extracted core |
| Start-up overshoot after a 1 us or 1 ms supply ramp, once VDD has passed 3.0 V (own row) | 5 % | 0.06 % | 0.10 %, fast | extracted core |
| Supply current | 60 uA | 45.1 uA | | extracted core |
| Power-down current, fast, 85 C, PD at VDD | 200 nA | | 27.7 nA | extracted core |
| Power-down current, fast, 85 C, PD at VIH (own row) | 200 nA | | 35.1 nA | extracted core |
| Phase margin, core loop | 45 deg | 52.5 | 48.3, hot | extracted core |
| Phase margin, buffer into 10 pF | 45 deg | 77.2 | 69.3, fast | extracted core |
| Tail saturation margin over -40 to 85 C (own row) | 0.1 V | 0.53 V | 0.148 V, cold | extracted core |
| Pair 1 drain margin (own row) | 0.1 V | 0.41 V | 0.140 V, fast | extracted core |
| Bias current line sensitivity (own row) | 0.5 %/V | 0.013 | 0.017, slow | extracted core |
| Recovery from vbg held at VBE1 with the load nodes shorted (own row) | 1.15 to 1.27 V | 1.1845 V | 1.1716 V, hot | extracted core |
| Output noise, 10 Hz to 100 kHz (stretch) | 200 uVrms | 200.6 uVrms | | .noise with the extracted core, resistor added by hand |
| Temperature coefficient at tt (stretch) | 40 ppm/C | 43.5 | | extracted core |
| Model against transistors, VREF over -40 to 85 C | 3 mV | 0.39 mV | 0.50 mV, slow | model and extracted core |
| Box tempco of the model (own row) | 75 ppm/C | 42.8 | 52.7, fast | model |
| pnp delta VBE against VT ln 64, core alone (signoff/sisgap_core.toml) | 3 % | 1.31 % | 1.47 %, slow | extracted core |
| Core area (reported only) | | 74,258 um2 (261.2 x 284.4 um) | | layout |

The behavioural model (`model/sisgap.va`, Verilog-A with `ddt` only, compiled
with OpenVAF by `make model`) is fitted at each corner from the block benches
and run against the transistors by the model bench (`model/flow.py`); its
rows are marked "model". Those benches run the core's loop closed, so the
model_vref row measures the fit's residual and is not yet a prediction. The datasheet is `doc/datasheet.md`. Every unmet row,
every part not built and every stretch miss is listed with its reason in
`signoff/pending`, which CI prints; among them, the fs crossing at 85 C, where
pair 1's drain margin falls to 0.04 V (`make crossings`, schematic).

sisgap has no logic: PD drives the power-down switches through its own input
stage, so there is no logic bench, no logic flow and no logic fault.

Runs outside CI, recorded with their figures in the design notes, section
"Runs outside CI": 200
mismatch samples (`make mismatch`, sigma 5.59 mV on the extracted core), each
block's benches at ten crossings of process, supply, temperature and resistor
(`make crossings`), a wake-up with pair 1 offset by 3 sigma (`make offset`),
the supply held at 2.7 V (`make hold`), the PD input's trip point (`make
pd-trip`), supply steps over 10.5 ms on the fitted model, and a train of PD
wake-ups on the fitted model and the transistors (`make model-records`).

## Measurement

The box tempco, settling, overshoot and PSRR figures of the tempco, tempco_rtc,
PSRR, wake-up, PD pulse and start-up benches are computed by `model/measure.py`
from the waveforms that each deck writes into its run folder. signoff runs it
after the deck as the bench's post step (`python3 model/measure.py BENCH`, in
`$SIGNOFF_DIR`), and tempco_rtc.py calls it directly. It needs only the Python
standard library, so the model flow and the datasheet can import it. A deck
writes its vector file only when its own gate passes. A refused gate leaves a
`gate:` line in run.log, the script then prints nothing, and the row fails for
want of its figure. A missing or damaged file, or a VREF still outside its band
at the second-to-last sample, is an error: the script exits with 1 and the
bench fails.

| Figure | Definition |
|---|---|
| tc_ppm | box method, (max - min) / mean / (Tmax - Tmin) of VREF over -40 to 85 C in 5 C steps, in ppm/C |
| t_wake_us | from the 50 % point of the PD falling edge at the pin (after a PD pulse, the pulse's falling edge) to the first sample after the last one outside 0.5 % of the final VREF (10 ns grid) |
| t_settle_us | as t_wake_us, from the end of the supply ramp (grid of 1/20000 of the run), and 0 when VREF is settled before it |
| overshoot_pct | peak of VREF above its final value, in % of that value, over the whole wake-up, from the 50 % point of the rising PD edge after a PD pulse, and from VDD passing 3.0 V on a supply ramp |
| psrr_db | -20 log10 of VREF's response per volt on VDD, interpolated at 1 kHz against log frequency (10 Hz to 10 MHz, 20 points a decade) |

The final value is the last sample of the run. The vector files are written by
ngspice's wrdata with one scale column and the vector names in the first line,
and are read by column position.

| File | Bench | Column 1 | Further columns |
|---|---|---|---|
| tempco.dat | tempco | temperature (C) | VREF (V) |
| tempco_rtc.dat | tempco_rtc | temperature (C) | VREF (V) |
| wakeup.dat | wakeup, wakeup_offset | time (s) | VREF (V), PD (V) |
| pdpulse.dat | pdpulse | time (s) | VREF (V), PD (V) |
| startup.dat | startup | time (s) | VREF (V), VDD (V) |
| psrr.dat | psrr | frequency (Hz) | VREF per volt on VDD (V/V) |
| core_loop.dat | core_loop | frequency (Hz) | loop gain (dB), loop phase (degrees) |
| buffer_loop.dat | buffer_loop | frequency (Hz) | loop gain (dB), loop phase (degrees) |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog rail |
| VSS | supply | 0 V | ground, also the pnp collectors |
| PD | input | 3.3 V CMOS, VIH 0.7 VDD, VIL 0.3 VDD | high powers the macro down; high for at least 100 ns |
| VREF | output | about 1.18 V, 0 V in power-down | reference, 10 pF load |

The PD input trips at 0.42 to 0.45 of VDD with no hysteresis (`make pd-trip`,
schematic, tt, slow and cold and the crossings ss_hot and ff_rhigh_hot) and draws at most 35 nA with PD at
VIH. VREF
is valid only inside the supply range: held at 2.7 V the core has no balance
point and VREF rises to about 2.4 V (`make hold`, schematic, cold corner). The buffer cell has its inverting input as
a port of its own (fb), tied to VREF in the top cell, so that a bench can break
the buffer's loop.

## Layout

The core is drawn by `layout/sisgap_core.py`, a klayout.db script, into
build/gds/sisgap_core.gds: the 3 x 3 pnp array in common centroid with Q1 at
the centre, pair 1 and pair 2 interdigitated with dummies at the ends, the six
tail units in common centroid with dummies, and the NMOS load and m mirror
stacks in a two-row common centroid. Magic's and KLayout's DRC report no error
and netgen's LVS matches (`make core`).

![sisgap_core layout](doc/sisgap_core_layout.png)

## Use

Two commands set everything up and run it on a fresh machine with the tools
below:

    make          # the typical benches: VREF, tempco, PSRR, wake-up, supply current
    make test     # the bench tests, the core's layout, then both sign-off runs

`.ci/run` installs what the project uses and calls `make test`. The
specification aims at 30 minutes for CI on 8 cores; `make signoff` at eed7033
took 25 minutes on 8 cores with nothing else running. The sign-off prints the
time of each of its checks; the model bench, which runs nine transistor benches at each
corner before the model, and the two planted faults take most of it. `make blocks` runs the block benches (pnp pair, realised gain, bias
law in both resistor modes) at every corner, and `make records` the runs
recorded outside CI.

`make plots` draws the datasheet's plots into doc/ with `doc/plots.py`:
VREF over temperature at the five corners in both resistor modes, the model
against the transistors at the five corners, the wake-up at tt and slow, PSRR
against frequency and the two loop gains at tt. Their data come from `make
datasheet-data`, which runs those benches and the model bench on the
extracted core and keeps each run's vector file, printed figures and values in
build/datasheet. The script computes the box tempco, wake-up time and PSRR at
1 kHz with `model/measure.py` and stops when one disagrees with the figure
that its bench printed, or on a missing or garbled file. matplotlib is
installed from PyPI into build/plots-venv. Recording the data took 25 minutes
here, one simulation at a time beside other runs. The electrical
characteristics table of `doc/datasheet.md` is written by
`doc/characteristics.py` from the values of a sign-off run
(build/signoff/sisgap/spec/values.csv).

The project needs `signoff`, the machine's sign-off command, with ngspice,
Magic, Netgen, KLayout, OpenVAF and the sky130A kit under `$PDK_ROOT`, and a Python
with KLayout's module in `$PYTHON_EXE` (`.ci/run` installs it from PyPI where
it is missing). The last line of a sign-off run is its verdict, and only
SIGNOFF PASS is signed off. Both configurations end in SIGNOFF PASS at
revision eed7033 (`make signoff`); the stretch misses and the other open
items are on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block: sisgap_bias, sisgap_core, sisgap_gain, sisgap_buffer, and the top sisgap |
| layout/ | the core's drawing script and the script that renders its picture |
| benches/ | ngspice decks, one for each figure; tempco_rtc.py restores the resistor coefficient |
| model/ | sisgap.va (the behavioural model), fit.py and flow.py (its fit and the model bench), measure.py (the figures computed from the benches' vector files) |
| signoff/ | the locked limits, the macro's and the core's configurations, and the pending list |
| records/ | the configuration of the runs recorded outside CI |
| tests/ | bench tests with fake designs in tests/cases, measurement tests with vector files in tests/cases/vectors, and planted faults in tests/faults |
| doc/ | design review table, design notes, the layout picture, and the datasheet plots with the script that draws them |
