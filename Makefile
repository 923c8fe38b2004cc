CONFIG := signoff/frond_clock.toml
CP_CONFIG := signoff/frond_clock_cp.toml
CROSSINGS := crossings/frond_clock_crossings.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)
SIM := build/signoff/frond_clock.sim

.PHONY: check test signoff loop corners tau-cal vco pfdcp div clamp model logic pump crossings \
	model-params plots budget layout datasheet flow start

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# Concurrent simulations share memory bandwidth, and eight at once cost about a third more CPU
# time each than one alone, so a sign-off run keeps at most four going and each bench runs one
# simulation at a time. On two cores a bench runs two, so that a bench left running alone (the
# planted model fault's three corners, the last corners of bench loop) still fills both cores.
BENCH_JOBS ?= $(shell [ $$(nproc) -le 2 ] && echo 2 || echo 1)
signoff: layout
	for config in $(CONFIGS); do \
		FC_BENCH_JOBS=$(BENCH_JOBS) signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

# ONE BENCH AT ONE CORNER
loop: layout
	signoff sim $(CONFIG) loop --corner $(CORNER) --samples 0

corners: layout
	for corner in tt ss ff; do signoff sim $(CONFIG) loop --corner $$corner --samples 0 || exit 1; done

tau-cal: layout
	signoff sim $(CONFIG) taucal --corner $(CORNER) --samples 0

vco pfdcp div clamp model: layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

logic:
	signoff sim $(CONFIG) logic

pump: layout
	signoff sim $(CP_CONFIG) pump --corner $(CORNER) --samples 0

# OUTSIDE CI
crossings:
	signoff run $(CROSSINGS)

model-params: layout
	for corner in tt ss ff; do \
		signoff sim $(CONFIG) model --corner $$corner --samples 0 || exit 1; \
		cp $(SIM).model/spec/model/$$corner/model_params.txt tests/cases/model_params_$$corner.txt || exit 1; \
	done

plots: layout
	signoff sim $(CONFIG) vco --corner tt --samples 0
	cp $(SIM).vco/spec/vco/tt/vco_tuning.png doc/img/vco_tuning.png
	signoff sim $(CONFIG) loop --corner tt --samples 0
	$(PYTHON) tools/plot_lock.py $(SIM).loop/spec/loop/tt doc/img/lock_transient.png
	$(PYTHON) tools/plot_lock.py --model $(SIM).loop/spec/loop/tt doc/img/model_vs_transistors.png
	signoff sim $(CONFIG) budget --corner tt --samples 0
	cp $(SIM).budget/spec/budget/tt/phase_noise.png doc/img/phase_noise.png
	cp build/layout/fc_cp.png doc/img/fc_cp_layout.png

layout:
	mkdir -p build/layout
	rm -f build/layout/fc_cp.gds
	cd build/layout && magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/fc_cp.tcl </dev/null
	test -s build/layout/fc_cp.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/fc_cp.gds build/layout/fc_cp.png

# The datasheet reads the last sign-off run of both configurations. `make start` writes one
# from its single loop run to build/, so that the committed one stays the full run's.
datasheet:
	$(PYTHON) tools/datasheet.py

flow:
	signoff sim $(CONFIG) flow

budget: layout
	signoff sim $(CONFIG) budget --corner $(CORNER) --samples 0
	if [ "$(CORNER)" = tt ]; then cp $(SIM).budget/spec/budget/tt/phase_noise.png doc/img/phase_noise.png; fi

# QUICK START
start:
	bash .ci/install
	$(MAKE) loop CORNER=tt
	$(PYTHON) tools/datasheet.py $(SIM).loop --output build/datasheet.md
