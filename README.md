# sisgap

sisgap is a bandgap voltage reference hard macro for SKY130. It gives about
1.19 V, untrimmed, on the 3.3 V analog rail (3.0 to 3.6 V) of an image-sensor
chip, where it feeds the column ADC ramps and bias lines with up to 10 pF. A
power-down pin, PD, turns it off and it wakes up in a specified time. The gain
that scales the PTAT term is not a resistor ratio: a PMOS pair takes the pnp
pair's delta VBE, a second PMOS pair closes the loop between VBE1 and the
output as the inverse function, and the ratio of the two pairs' sizes and tail
currents sets the gain (an F-F-1 transconductor pair). Every device is a
g5v0d10v5 MOS or a pnp_05v5, with one res_xhigh_po in the bias.

```text
 PD ──► sisgap_bias ──► vbp, vbn, en, enb to every block

        sisgap_core                      sisgap_gain         sisgap_buffer
       ┌──────────────────────────┐     ┌─────────────┐     ┌───────────────┐
       │ Q1 : Q2 pnp, 1 : 8 units │     │ common      │     │ two-stage     │
       │ pair 1 takes delta VBE   │ err │ source with │ vbg │ Miller, unity ├──► VREF
       │ m mirror, folding pair   ├────►│ Miller      ├──┬─►│ gain, 10 pF   │
       │ pair 2 takes VBG - VBE1  │     │ capacitor   │  │  └───────────────┘
       └────────────▲─────────────┘     └─────────────┘  │
                    └──────────── vbg ───────────────────┘
```

## Results

Figures from the schematic (every block as transistors, with junction areas and
estimated wire loads), from the sign-off run of this revision,
`signoff run signoff/sisgap.toml`, table in build/signoff/sisgap/spec/table.md.
The five corners are those of the specification's lock: tt (3.3 V, 27 C), slow
(ss, 3.0 V, -40 C, high R and C), fast (ff, 3.6 V, 85 C, low R and C), hot (ff,
3.0 V, 85 C, low R and C) and cold (sf, 3.0 V, -40 C, low R and C).

| Figure | Limit | tt | Worst | Source |
|---|---|---|---|---|
| VREF | 1.17 to 1.25 V at tt, 1.15 to 1.27 V | 1.187 V | 1.169 V, slow | schematic |
| Temperature coefficient, box, -40 to 85 C | 75 ppm/C | 63.8 | 91.9, cold (missed at four corners) | schematic |
| VREF sigma, 30 mismatch samples | 10 mV | 9.1 mV | | schematic |
| PSRR at 1 kHz | 45 dB | 49.9 dB | 21.1 dB, cold (missed) | schematic |
| Wake-up to 0.5 % into 10 pF | 20 us | 10.0 us | 12.5 us, cold | schematic |
| Start-up after a 1 us or 1 ms supply ramp | 20 us | 14.2 us | 18.3 us, slow | schematic |
| Supply current | 60 uA | 34.2 uA | | schematic |
| Power-down current, fast, 85 C | 200 nA | | 2.7 nA | schematic |
| Phase margin, core loop | 45 deg | 50.5 | 46.2, hot | schematic |
| Phase margin, buffer into 10 pF | 45 deg | 55.7 | 49.6, fast | schematic |
| Output noise, 10 Hz to 100 kHz (stretch) | 200 uVrms | 208 uVrms | | .noise on the schematic, resistor added by hand |
| Temperature coefficient at tt (stretch) | 40 ppm/C | 63.8 | | schematic |
| Temperature coefficient, resistor coefficient restored (own row) | 75 ppm/C | 252.6 | 263.5, cold (missed) | schematic |

The model row and the drawn core are not built yet. Every unmet row and every
part not built is listed with its reason in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog rail |
| VSS | supply | 0 V | ground, also the pnp collectors |
| PD | input | 3.3 V CMOS, VIH 0.7 VDD, VIL 0.3 VDD | high powers the macro down |
| VREF | output | about 1.19 V, 0 V in power-down | reference, 10 pF load |

The buffer cell has its inverting input as a port of its own (fb), tied to
VREF in the top cell, so that a bench can break the buffer's loop. The core
takes no enable: in power-down every current it draws comes from vbp, which the
bias pulls to VDD.

## Use

Two commands set everything up and run it on a fresh machine with the tools
below:

    make          # the typical benches: VREF, tempco, PSRR, wake-up, supply current
    make test     # the bench tests, then the whole sign-off run

`.ci/run` installs what the project uses and calls `make test`. On a fresh
clone with 8 cores it took 1 min 48 s, of which the sign-off run was 1 min 35 s.
`make blocks` runs the block benches
(pnp pair, realised gain, ratios) at every corner.

The project needs `signoff`, the machine's sign-off command, with ngspice and
the sky130A kit under `$PDK_ROOT`. The last line of a sign-off run is its
verdict, and only SIGNOFF PASS is signed off. This revision ends in SIGNOFF
OPEN: everything that fails is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block: sisgap_bias, sisgap_core, sisgap_gain, sisgap_buffer, and the top sisgap |
| benches/ | ngspice decks, one for each figure; tempco_rtc.py restores the resistor coefficient |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | bench tests with fake designs in tests/cases, and planted faults in tests/faults |
| doc/ | design review table and design notes |
