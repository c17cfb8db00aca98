# Kresta-idle

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG = signoff/krest_idle.toml
SIM = signoff sim $(CONFIG)
DRAWN = krest_amp krest_bias krest_buffer
LAYOUTS = $(DRAWN:%=build/gds/%.gds)

.PHONY: setup layout pictures run test signoff ramp-10ms gain-corners floor-slow crossings

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# drawn blocks, from their klayout.db scripts
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	$(PYTHON_EXE) $< $@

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
	for configuration in signoff/krest_amp.toml signoff/krest_bias.toml signoff/krest_buffer.toml $(CONFIG); do signoff run $$configuration || exit 1; done

# longer runs, results recorded in doc/runs.rst
# The settling row measures the 10 ms ramp itself here and misses by design, so make goes on past it.
ramp-10ms: layout
	-$(SIM) startup --corner tt --at rload=1e9 --at ramp=0.01
	-$(SIM) startup --corner slow --at rload=1e9 --at ramp=0.01
	-$(SIM) startup --corner fast --at rload=1e9 --at ramp=0.01

gain-corners: layout
	for corner in tt slow fast; do $(SIM) stability --corner $$corner --at esr=0.01 --at iload=0 | grep amp_gain_db; done

floor-slow: layout
	$(SIM) buffer_step --corner slow --at iload=0.05 | grep floor_v

# crossings of the specification's ranges: slow devices hot at high supply, fast devices cold at low supply
crossings: layout
	$(SIM) regulation --corner slow --at vdd=5.0 --at temp=70 --samples 0
	$(SIM) stability --corner slow --at vdd=5.0 --at temp=70 --at esr=0.01,0.3 --at iload=0,0.05
	$(SIM) regulation --corner fast --at vdd=3.0 --at temp=0 --samples 0
	$(SIM) stability --corner fast --at vdd=3.0 --at temp=0 --at esr=0.01,0.3 --at iload=0,0.05
