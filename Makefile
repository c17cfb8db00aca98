# Kresta-idle

PYTHON ?= python3
CONFIG = signoff/krest_idle.toml
SIM = signoff sim $(CONFIG)

.PHONY: setup run test signoff ramp-10ms gain-corners floor-slow

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# whole regulator at the typical corner
run: setup
	$(SIM) regulation --corner tt --samples 0
	$(SIM) quiescent --corner tt
	$(SIM) startup --corner tt --at rload=1e9
	$(SIM) load_step --corner tt --at esr=0.01
	$(SIM) stability --corner tt --at esr=0.01 --at iload=0.01

test: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# longer runs, results recorded in doc/runs.rst
ramp-10ms:
	$(SIM) startup --corner tt --at rload=1e9 --at ramp=0.01
	$(SIM) startup --corner slow --at rload=1e9 --at ramp=0.01
	$(SIM) startup --corner fast --at rload=1e9 --at ramp=0.01

gain-corners:
	for corner in tt slow fast; do $(SIM) stability --corner $$corner --at esr=0.01 --at iload=0 | grep amp_gain_db; done

floor-slow:
	$(SIM) buffer_step --corner slow --at iload=0.05 | grep floor_v
