# Kresta-idle

Kresta-idle is a 1.8 V, 50 mA low-dropout regulator, hard IP on SKY130 g5v0d10v5 devices, for an always-on domain. It runs from 3.0 to 5.0 V over 0 to 70 C, draws under 2 uA at no load, and drives a 1 uF off-chip capacitor with 10 to 300 mOhm ESR. The 1.2 V reference is an input.

```
 vin ──┬──────────────┬───────────────────────┬────────────────────┐
  ┌────┴─────┐  ┌─────┴───────┐ amp_out  ┌────┴──────┐  gate  ┌────┴────────┐
  │  bias    │─▶│ error amp   │─────────▶│  buffer   │───────▶│ pass PMOS   │
  │ beta-mul │  │ PMOS pair,  │          │ follower +│◀───────│ 6 mm, two   │
  │ +startup │─▶│ NMOS folding│◀─────────┼───────────┼────────│ sense 1/1000│
  └──────────┘  └─┬──▲───▲────┘ sense_amp└───────────┘sense_   └────┬────────┘
                  │  │   │ fb                          buffer        │ vout
             Cc ──┘  │   └─────────── divider ◀─────────────────────┼──▶ 1 uF + ESR
  (10 pF, vout to   vref 1.2 V     (2.4 M / 4.8 M, Cff 1 pF)         │
   output-side folding node)
```

All figures below come from one run of `signoff run signoff/krest_idle.toml` on the schematic netlists (no block is drawn yet) at the three locked corners: tt at 3.6 V and 27 C, slow (ss) at 3.0 V and 0 C, fast (ff) at 5.0 V and 70 C. The worst corner is named.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| regulation_typical, output error | at most 3 % | 0.245 % | tt | met |
| regulation, output error | at most 3 % | 0.357 % | slow | met |
| accuracy, 30 mismatch samples, 3 sigma | at most 3 % | 1.19 % | slow | met |
| accuracy_high and accuracy_low, signed, 3 sigma | within 3 % | +1.27 % and -1.48 % | slow | met |
| ground_current, no load | at most 2 uA | 0.896 uA | tt | met |
| dropout, 50 mA | at most 20 mV | 0.31 mV | slow | met |
| phase_margin, probe at vout | at least 45 deg | 7.8 deg, 8 of 72 points without a value | tt, 50 mA, 10 mOhm | missed, pending |
| phase_margin_gate, probe at the pass gate | at least 45 deg | 12.1 deg | tt, 50 mA, 10 mOhm | missed, pending |
| buffer_stability, gate overshoot | at most 20 % | 2.54 % | fast, no load | met |
| undershoot, 0 to 50 mA in 1 us | at most 150 mV | 41.6 mV | slow, 10 mOhm | met |
| overshoot, 50 to 0 mA in 1 us | at most 150 mV | 23.9 mV | slow, 10 mOhm | met |
| startup_settling, 100 us ramp | at most 1000 us | 360 us | slow, 36 Ohm | met |
| startup_overshoot | at most 5 % | 0 % | all | met |
| bias_startup, core current | at least 10 nA | 33.3 nA | slow | met |
| model_agreement | at most 5 mV | no model yet | | pending |
| noise, stretch | at most 300 uVrms | no value at two corners | | printed only |
| psrr, stretch | at least 40 dB | no value at two corners | | printed only |

The regulator is not signed off. Its open items, each with its reason, are in `signoff/pending`, and the failures met during design are in `doc/design_notes.rst`.

## Set-up and use

You need ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A) and `signoff`, the project's sign-off command, which is installed on the project's machines and is not in any registry. Only a last line of `SIGNOFF PASS` from `signoff run` counts as signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | Installs the Python packages, then simulates the whole regulator at the typical corner and prints its figures |
| `make test` | Installs the Python packages, then runs the project's own tests |
| `make signoff` | Runs `signoff run signoff/krest_idle.toml`, every row at every corner (about 5 minutes on 8 cores) |
| `make ramp-10ms` | The start-up bench with a 10 ms supply ramp at the three corners |
| `make gain-corners` | The amplifier's no-load gain at the three corners |
| `make floor-slow` | The buffer's gate floor at the slow corner |

`.ci/run` installs what it uses, runs `make test` and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Blocks

| Subcircuit | Ports | Function |
|---|---|---|
| krest_idle | vin vout vref gnd | The regulator. krest_idle_core exposes the two loop-break points for the stability bench |
| krest_bias | vin gnd vcasn amp_source amp_sink buffer_source | Beta multiplier on res_xhigh_po with start-up, 42 nA core at the typical corner |
| krest_amp | vin gnd vref fb vout amp_out sense_amp amp_source amp_sink vcasn | PMOS pair folded into NMOS sinks, NMOS cascodes, uncascoded PMOS mirror, Cc |
| krest_buffer | vin gnd amp_out gate sense_buffer buffer_source | PMOS follower with NMOS shunt feedback, pull-up of static bias plus 0.7 times the sense current |
| krest_pass | vin gate vout sense_buffer sense_amp | 6 mm pfet_g5v0d10v5 pass and two 6 um sense devices |
| krest_divider | vout fb gnd | Six 1.2 MOhm res_xhigh_po units, 2 over 4, and a 1 pF feedforward MIM |

Every circuit is a hand-written SPICE subcircuit in `cells/`, and every bench a plain ngspice deck in `benches/`. The rows and corners are in `signoff/krest_idle.limits.toml`, a copy of the locked specification, and `signoff/krest_idle.toml` adds the benches and the project's own rows. The design review's findings are in `doc/design_review.rst`, the failures met during design in `doc/design_notes.rst`.

No block is drawn yet, and the Python model is not built. Both are listed in `signoff/pending`, together with every row that is not met.
