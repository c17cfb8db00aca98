# Kresta-idle

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG = signoff/krest_idle.toml
SIM = signoff sim $(CONFIG)
CURVES = signoff sim datasheet/curves.toml
LEAVES = krest_amp krest_bias krest_buffer krest_divider krest_pass
DRAWN = $(LEAVES) krest_idle
LAYOUTS = $(DRAWN:%=build/gds/%.gds)
MERGED = build/extracted/krest_pass.merged.spice build/extracted/krest_idle.merged.spice

.PHONY: setup layout implants pictures run test signoff datasheet rows ramp-10ms gain-corners floor-slow crossings

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# drawn blocks and the macro, from their klayout.db scripts, and the macro's abstract
layout: $(LAYOUTS) $(MERGED) build/lef/krest_idle.lef

build/gds/%.gds: layout/%.py layout/kit.py
	$(PYTHON_EXE) $< $@

build/gds/krest_idle.gds: $(LEAVES:%=build/gds/%.gds)

build/lef/krest_idle.lef: build/gds/krest_idle.gds layout/lef.py layout/kit.py
	$(PYTHON_EXE) layout/lef.py $< $@

# n/psdm.9 on every drawn block, which neither of signoff's rule decks reports
implants: $(LAYOUTS)
	$(PYTHON_EXE) layout/implants.py $(LAYOUTS)

# Magic's extractions of the pass and the macro with their parallel fingers merged, which the
# configurations simulate in place of the 2000 separate pass fingers
EXTRACT = signoff extract --to build/extracted/magic --out build/extracted/logs
build/extracted/krest_pass.merged.spice: build/gds/krest_pass.gds cells/krest_pass.spice layout/merge_fingers.py
	$(EXTRACT) signoff/krest_pass.toml krest_pass
	$(PYTHON) layout/merge_fingers.py build/extracted/magic/krest_pass.spice $@

build/extracted/krest_idle.merged.spice: build/gds/krest_idle.gds $(LEAVES:%=cells/%.spice) cells/krest_idle.spice layout/merge_fingers.py
	$(EXTRACT) signoff/krest_idle_macro.toml krest_idle -D macro_netlist=
	$(PYTHON) layout/merge_fingers.py build/extracted/magic/krest_idle.spice $@

# layout pictures for the documents, committed with this target as their generator
pictures: $(LAYOUTS)
	for cell in $(DRAWN); do klayout -zz -r layout/snapshot.py -rd gds=build/gds/$$cell.gds -rd png=doc/layout_$$cell.png; done

# whole regulator at the typical corner
run: setup layout
	$(SIM) regulation --corner tt --samples 0
	$(SIM) quiescent --corner tt
	$(SIM) startup --corner tt --at rload=1e9
	$(SIM) load_step --corner tt --at esr=0.01
	$(SIM) stability --corner tt --at esr=0.01 --at iload=0.01
	$(SIM) model --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

signoff: layout
	for configuration in signoff/krest_amp.toml signoff/krest_bias.toml signoff/krest_buffer.toml signoff/krest_divider.toml signoff/krest_pass.toml signoff/krest_idle_macro.toml $(CONFIG); do signoff run $$configuration || exit 1; done

# datasheet curves, each plot naming its run; the PNGs in doc/ are committed with this target as their generator
datasheet: setup layout
	$(CURVES) ground_current_curve --corner tt,slow,fast --at iload=0,1e-6,1e-5,1e-4,1e-3,0.01,0.05 -j 4 --out build/datasheet/ground_current_curve
	$(PYTHON) datasheet/plot_ground_current.py build/datasheet/ground_current_curve
	$(CURVES) dropout_curve --corner tt,slow --at iload=0.01,0.05 --at vdd=3.6 -j 4 --out build/datasheet/dropout_curve
	$(CURVES) dropout_curve --corner tt,slow --at iload=0 --at rload=36 --at vdd=3.6 -j 2 --out build/datasheet/dropout_resistive
	$(PYTHON) datasheet/plot_dropout.py build/datasheet/dropout_curve build/datasheet/dropout_resistive
	$(CURVES) regulation_curve --corner tt,slow,fast -j 4 --out build/datasheet/regulation_curve
	$(PYTHON) datasheet/plot_regulation.py build/datasheet/regulation_curve
	$(CURVES) bias_temperature --corner tt --at temp=0,27,70 -j 4 --out build/datasheet/bias_temperature
	$(PYTHON) datasheet/plot_bias_temperature.py build/datasheet/bias_temperature
	$(CURVES) stability_curve --corner tt --at esr=0.01,0.3 --at iload=0,1e-6,3e-6,1e-5,3e-5,1e-4,3e-4,1e-3,3e-3,0.01,0.03,0.05 -j 4 --out build/datasheet/stability_curve
	$(PYTHON) datasheet/plot_phase_margin.py build/datasheet/stability_curve
	$(CURVES) line_step --corner tt --at iload=0,0.01 -j 4 --out build/datasheet/line_step
	$(PYTHON) datasheet/plot_line_step.py build/datasheet/line_step
	$(CURVES) load_step_wave --corner tt --at esr=0.01,0.3 -j 4 --out build/datasheet/load_step_wave
	$(PYTHON) datasheet/plot_load_step.py build/datasheet/load_step_wave
	$(CURVES) startup_wave --corner tt --at rload=36,1e9 -j 4 --out build/datasheet/startup_wave
	$(PYTHON) datasheet/plot_startup.py build/datasheet/startup_wave
	$(CURVES) psrr_curve --corner tt,slow,fast -j 4 --out build/datasheet/psrr_curve
	$(PYTHON) datasheet/plot_psrr.py build/datasheet/psrr_curve
	$(SIM) noise --corner tt,slow,fast -j 4 --out build/datasheet/noise
	$(CURVES) guard_forced --corner tt,slow,fast -j 3 --out build/datasheet/guard_forced
	$(PYTHON) datasheet/plot_noise.py build/datasheet/noise

# datasheet's row table, from the values of the last sign-off run of the whole circuit
rows:
	$(PYTHON) datasheet/table.py build/signoff/krest_idle/spec/values.csv doc/datasheet_rows.rst "signoff run $(CONFIG) at commit $$(git rev-parse --short HEAD)"

# longer runs, results recorded in doc/runs.rst
# The settling row measures the 10 ms ramp itself here and misses by design, so make goes on past it.
ramp-10ms: layout
	-$(SIM) startup --corner tt --at rload=1e9 --at ramp=0.01
	-$(SIM) startup --corner slow --at rload=1e9 --at ramp=0.01
	-$(SIM) startup --corner fast --at rload=1e9 --at ramp=0.01

gain-corners: layout
	for corner in tt slow fast; do $(SIM) stability --corner $$corner --at esr=0.01 --at iload=0 | grep amp_gain_db; done

floor-slow: layout
	$(SIM) buffer_floor --corner slow | grep floor_v

# crossings of the specification's ranges: slow devices hot at high supply, fast devices cold at low
# supply, and slow devices hot at low supply at light loads, on the leaves and on the macro
LIGHT = 0,1e-6,1.5e-6,2e-6,2.5e-6,3e-6,4e-6
crossings: layout
	$(SIM) regulation --corner slow --at vdd=5.0 --at temp=70 --samples 0
	$(SIM) stability --corner slow --at vdd=5.0 --at temp=70 --at esr=0.01,0.3 --at iload=0,0.05
	$(SIM) regulation --corner fast --at vdd=3.0 --at temp=0 --samples 0
	$(SIM) stability --corner fast --at vdd=3.0 --at temp=0 --at esr=0.01,0.3 --at iload=0,0.05
	$(SIM) stability --corner slow --at vdd=3.0 --at temp=70 --at esr=0.01,0.3 --at iload=$(LIGHT) -j 4
	signoff sim signoff/krest_idle_macro.toml macro_stability --corner slow --at vdd=3.0 --at temp=70 --at esr=0.01,0.3 --at iload=$(LIGHT),1.75e-6,2.25e-6 -j 4
