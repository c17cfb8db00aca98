# Kresta-idle

Kresta-idle is a 1.8 V, 50 mA low-dropout regulator, hard IP on SKY130 g5v0d10v5 devices, for an always-on domain. It runs from 3.0 to 5.0 V over 0 to 70 C, draws under 2 uA at no load, and drives a 1 uF off-chip capacitor with 10 to 300 mOhm ESR. The 1.2 V reference is an input. An overshoot guard discharges the output while it sits above regulation, supply-edge couplings carry the pass gate with 2 V/us supply steps, and a floating restoring drive keeps the damping capacitor from holding the loop after a full-load step. All five leaves are drawn and assembled into one macro of 378 x 427 um with a LEF abstract, every whole-circuit figure below is simulated with the five leaves extracted from their layouts, and the macro's own extraction, with the wiring between the leaves, confirms the regulation, load-step and ground-current rows at every corner and the light-load margin with slow devices at 3.0 V and 70 C. Each sense drain is held at vout, so that each sense device carries a thousandth of the load, and a current limit trips near 200 mA.

```
 vin ──┬──────────────┬────────────────────────┬─────────────────────┐
  ┌────┴─────┐  ┌─────┴────────┐ amp_out  ┌────┴──────┐  gate  ┌─────┴───────┐
  │  bias    │─▶│ error amp    │─────────▶│  buffer   │───────▶│ pass PMOS   │
  │ beta-mul │  │ PMOS pair,   │          │ follower +│◀───────│ 8 mm, two   │
  │ +startup │─▶│ NMOS folding,│◀─────────┼───────────┼────────│ sense 1/1000│
  └──────────┘  │ Cd damping,  │ sense_amp└───────────┘sense_   └─────┬───────┘
                │ restore,     │                       buffer         │ vout
                │ boosts, limit│                                      │
                │ hold-off,    │                                      │
                │ edge detect, │ guard: NMOS vout to gnd              │
                │ guard        │─────────────────────────────────────▶│
                └─┬──▲───▲─────┘                                      │
                  │  │   │ fb                                         │
             Cc ──┘  │   └─────────── divider ◀───────────────────────┼──▶ 1 uF + ESR
  (10 pF, vout to   vref 1.2 V     (2.4 M / 4.8 M, Cff 3 pF)          │
   output-side folding node)
```

## Results

Every figure below comes from the run of `signoff run signoff/krest_idle.toml` that `.ci/run` made on a clean clone with an empty HOME at commit 2d44420, which passed, at the three locked corners: tt at 3.6 V and 27 C, slow (ss) at 3.0 V and 0 C, fast (ff) at 5.0 V and 70 C. All five leaves are simulated from their extracted layouts, the pass device's 2000 fingers merged into one device of m fingers. The worst corner is named.

| Row | Limit | Result | Worst at | Netlist | Status |
|---|---|---|---|---|---|
| regulation_typical, output error | at most 3 % | 0.244 % | tt | layout | met |
| regulation, output error | at most 3 % | 0.299 % | fast | layout | met |
| accuracy, 30 mismatch samples, 3 sigma | at most 3 % | 1.42 % | slow | layout | met |
| accuracy_high and accuracy_low, signed, 3 sigma | within 3 % | +1.71 % and -1.43 % | slow | layout | met |
| ground_current, no load | at most 2 uA | 0.969 uA | tt | layout | met |
| dropout, 50 mA | at most 20 mV | 0.81 mV | slow | layout | met |
| phase_margin, probe at vout, 72 points | at least 45 deg | 55.0 deg | fast, 1 mA, 10 mOhm | layout | met |
| phase_margin_gate, probe at the pass gate | at least 45 deg | 71.0 deg | tt, 3 uA, 10 mOhm | layout | met |
| buffer_stability, gate overshoot | at most 20 % | 0.28 % | fast, 50 mA | layout | met |
| undershoot, 0 to 50 mA in 1 us, 1.1 ms after start-up | at most 150 mV | 77.0 mV | tt, 10 mOhm | layout | met |
| overshoot, 50 to 0 mA in 1 us | at most 150 mV | 66.3 mV | slow, 10 mOhm | layout | met |
| load_step_ring_mv, peak after the 0 to 50 mA step | at most 15 mV | 0 mV | every point | layout | met |
| load_step_settle_us, into 18 mV after the step | at most 100 us | 32.2 us | slow, 300 mOhm | layout | met |
| release_left_mv, 1 ms after the 50 to 0 mA release | at most 27 mV | 2.37 mV | slow, 300 mOhm | layout | met |
| load_burst_walk_mv, after 20 full-load pulses | at most 9 mV | 7.59 mV | slow, 300 mOhm | layout | met |
| line_rise_mv, 3.0 to 5.0 V in 1 us and back | at most 150 mV | 22.4 mV | slow, 10 mA | layout | met |
| line_dip_mv, 3.0 to 5.0 V in 1 us and back | at most 150 mV | 44.8 mV | fast, 10 mA | layout | met |
| line_left_mv, 1 ms after the rising supply edge | at most 27 mV | 3.6 mV | fast, no load | layout | met |
| startup_settling, 100 us ramp | at most 1000 us | 532 us | slow, 36 Ohm | layout | met |
| startup_overshoot | at most 5 % | 1.58 % | fast, no load | layout | met |
| bias_startup, core current | at least 10 nA | 33.3 nA | slow | layout | met |
| short_recovery, after a 200 us short | at most 1000 us | 352 us | slow, 36 Ohm | layout | met |
| limit_trip_ma, load at which vout falls 5 %, 5.0 V | 100 to 350 mA | 184 to 228 mA | slow and fast | layout | met |
| limit_collapsed_ma, supply current into a short, 5.0 V | at most 350 mA | 230 mA | fast | layout | met |
| model_agreement, DC output error | at most 5 mV | 0.070 mV | fast | model | met |
| noise, stretch, 10 Hz to 100 kHz at 10 mA | at most 300 uVrms | 108 uVrms | slow | model | met |
| psrr, stretch, 1 kHz at 10 mA | at least 40 dB | 41.2 dB | slow | layout | met |

`signoff run signoff/krest_idle_macro.toml` at the same commit passes on the macro's own extraction, with the wiring between the leaves. Its rows read, worst over the corners and both ESR limits: macro_regulation 0.273 % (fast) against 3 %, macro_undershoot 87.5 mV (slow, 10 mOhm) and macro_overshoot 69.3 mV (slow, 10 mOhm) against 150 mV, macro_ring 0 mV against 15 mV, and macro_ground_current 0.969 uA at tt against 2 uA, with 0.773 uA (slow) and 1.330 uA (fast) printed. Its row macro_phase_margin_slow_hot opens the loop at vout in a copy of the macro's extraction, with slow devices and passives at 3.0 V and 70 C, where the light-load margin is least, and reads 67.1 deg at least (2.5 uA, 10 mOhm) from no load to 4 uA at both ESR limits against 45 deg. Its lef check passes on the LEF abstract that `make layout` writes. The five leaves pass DRC, LVS and their own rows in their own configurations: the sense ratios of the pass device read 0.999 to 1.002 against 0.9 to 1.1 at 1 and 50 mA at every corner, with the drain levels that the regulator gives there, and the divider's ratio reads -0.18 to +0.26 % at 3 sigma against 0.5 %. The three planted faults of the whole circuit and the layout fault of the bias are caught.

| Block | Size | Picture |
|---|---|---|
| krest_idle, the macro | 377.63 x 426.83 um | `doc/layout_krest_idle.png` |
| krest_amp | 166.79 x 275.45 um | `doc/layout_krest_amp.png` |
| krest_pass | 122.37 x 93.69 um | `doc/layout_krest_pass.png` |
| krest_buffer | 59.37 x 37.22 um | `doc/layout_krest_buffer.png` |
| krest_divider | 57.47 x 426.83 um | `doc/layout_krest_divider.png` |
| krest_bias | 44.34 x 67.25 um | `doc/layout_krest_bias.png` |

The overshoot guard draws 1.35 mA at the typical corner when vout is held at 1.85 V from outside, and 1.05 mA (slow) to 2.06 mA (fast), while the supply current is 3.6 to 8.6 uA in all (bench guard_forced of `datasheet/curves.toml`, run by `make datasheet`). It adds 4.4 nA to the no-load ground current. The load_step_ring_mv row reads 0 mV because after the step vout no longer returns above its level at the step. The figure of model_agreement compares the model of `model/` with the whole circuit, both on the netlists above. The noise figure is the model's integral of ngspice's device noise plus the thermal noise of every res_xhigh_po, which the kit's model does not make in .noise. The datasheet, `doc/datasheet.rst`, gives every row at every corner and the main curves.

The regulator is not signed off while `signoff/pending` lists open items, each with its reason. The failures met during design are in `doc/design_notes.rst`, and the design review's findings in `doc/design_review.rst`.

## Set-up and use

You need ngspice 45, Magic, Netgen, KLayout with its Python module, the SKY130 kit under `$PDK_ROOT` (sky130A) and `signoff`, the project's sign-off command, which is installed on the project's machines and is not in any registry. Only a last line of `SIGNOFF PASS` from `signoff run` counts as signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

Two commands set up a checkout:

```
make setup
make layout
```

`make run` simulates the whole regulator at the typical corner and prints its figures, and `make test` runs the project's own tests.

| Command | What it does |
|---|---|
| `make setup` | Installs the Python packages of `requirements.txt` |
| `make layout` | Draws the five leaves and the macro into `build/gds` from their scripts in `layout/`, writes the extractions of the pass and the macro with their parallel fingers merged into `build/extracted`, and writes the macro's LEF abstract into `build/lef/krest_idle.lef` |
| `make run` | The main job: regulation, ground current, start-up, load step, stability and the model at the typical corner |
| `make test` | The project's own tests, of the phase-margin and load-burst measurements, the macro's loop opening, the model, the datasheet scripts, the finger merge, the LEF writer and the implant cover check |
| `make implants` | Checks that all diffusion and tap of the five leaves and the macro lie under nsdm or psdm, the kit's rule n/psdm.9, which signoff's drc does not report |
| `make signoff` | `signoff run` on every configuration in `signoff/`, every row at every corner |
| `make datasheet` | The datasheet's curves, simulated into `build/datasheet` and plotted into `doc/` |
| `make rows` | The datasheet's table of every row at every corner, from the last `make signoff` or `.ci/run` |
| `make pictures` | The layout pictures of the five leaves and the macro in `doc/` |
| `make ramp-10ms` | The start-up bench with a 10 ms supply ramp at the three corners |
| `make crossings` | Regulation and stability where the specification's ranges cross, and the light-load margin of the leaves and the macro at slow devices, 3.0 V and 70 C |
| `make gain-corners` | The amplifier's no-load gain at the three corners |
| `make floor-slow` | The buffer's gate floor at the slow corner |

The results of the longer runs are in `doc/runs.rst`. `.ci/run` installs what it uses, runs `make test`, draws and extracts the layouts, runs `make implants`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and its own time. The run above took 55 minutes on 8 cores, of which the whole circuit's rows took 45.

## Blocks

| Subcircuit | Ports | Function | View in the whole circuit |
|---|---|---|---|
| krest_idle | vin vout vref gnd | The regulator. krest_idle_core exposes the two loop-break points for the stability bench | |
| krest_bias | vin gnd vcasn amp_source amp_sink buffer_source | Beta multiplier on res_xhigh_po with start-up, 42 nA core at the typical corner | extracted |
| krest_amp | vin gnd vref fb vout vout_sense amp_out sense_amp amp_source amp_sink vcasn | PMOS pair folded into NMOS sinks, NMOS cascodes on a filtered gate line, uncascoded PMOS mirror, Cc, load-tracking damping Cd with a tail floor and a floating restoring drive, slew boosts, current limit, supply hold-off, supply-edge couplings, the overshoot guard on vout, and the sense drain holder that reads the pass drain at vout_sense | extracted |
| krest_buffer | vin gnd amp_out gate sense_buffer buffer_source vout | PMOS follower with NMOS shunt feedback, pull-up of static bias plus a share of the sense current, and the sense drain holder that reads the pass drain at vout | extracted |
| krest_pass | vin gate vout sense_buffer sense_amp | 8 mm pfet_g5v0d10v5 pass and two 1/1000 sense devices, all in fingers of 4 x 0.55 um | extracted, fingers merged |
| krest_divider | vout fb gnd | Six 1.2 MOhm res_xhigh_po units, 2 over 4, and a 3 pF feedforward MIM | extracted |

Every circuit is a hand-written SPICE subcircuit in `cells/`, and every bench a plain ngspice deck in `benches/`. The rows and corners are in `signoff/krest_idle.limits.toml`, a copy of the locked specification, and `signoff/krest_idle.toml` adds the benches, the model and noise command benches, the project's own rows and the planted faults. Each drawn block has its own configuration (`signoff/krest_amp.toml`, `krest_buffer.toml`, `krest_bias.toml`, `krest_pass.toml`, `krest_divider.toml`) with DRC, LVS and one row on that block alone. The kit's KLayout deck has no rule n/psdm.9, which asks that all diffusion and tap lie under nsdm or psdm, and Magic's rules passed tap corners outside the implant, so `layout/implants.py` checks that rule on every drawn block (design note 47). `signoff/krest_buffer.toml` plants a guard ring with short implants at its corners as a fault that this check must report. `signoff/krest_idle_macro.toml` checks the macro's DRC and its LVS against krest_idle, and simulates the extracted macro in rows of its own. Its stability bench, `benches/macro_stability.py`, opens the loop at vout in a copy of the extraction, since the macro has no break point of its own. Magic extracts each of the pass's 2000 fingers as a device, which made a whole-circuit run some ten times slower, so the configurations simulate Magic's extraction with its parallel fingers merged into one device of m fingers (`layout/merge_fingers.py`, design note 37).

