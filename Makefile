CONFIG := signoff/frond_clock.toml
CP_CONFIG := signoff/frond_clock_cp.toml
CROSSINGS := crossings/frond_clock_crossings.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)
SIM := build/signoff/frond_clock.sim
COMMA := ,

.PHONY: check test signoff loop corners tau-cal vco pfdcp div clamp model outclk logic pump crossings \
	outclk-starts model-params plots budget layout datasheet flow start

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
# signoff sim exits 1 when any row of the bench has no figure, the pending rows included, so its
# exit alone would stop every target on the fractional rows. tools/sim_pending.py reads the
# bench's table against signoff/pending instead, lists what stays pending and fails on the rest.
# The old folder goes first, so that a run that never starts leaves no table to read.
PENDING := $(PYTHON) tools/sim_pending.py
define bench
rm -rf build/signoff/$(basename $(notdir $(1))).sim.$(2)
signoff sim $(1) $(2) $(3); $(PENDING) --exit $$? build/signoff/$(basename $(notdir $(1))).sim.$(2)
endef

loop: layout
	$(call bench,$(CONFIG),loop,--corner $(CORNER) --samples 0)

corners: layout
	$(call bench,$(CONFIG),loop,--corner tt --samples 0)
	$(call bench,$(CONFIG),loop,--corner ss --samples 0)
	$(call bench,$(CONFIG),loop,--corner ff --samples 0)

tau-cal: layout
	$(call bench,$(CONFIG),taucal,--corner $(CORNER) --samples 0)

vco pfdcp div clamp model: layout
	$(call bench,$(CONFIG),$@,--corner $(CORNER) --samples 0)

# Every row of bench outclk holds its own crossings of supply and temperature.
outclk:
	$(call bench,$(CONFIG),outclk,--corner $(CORNER))

logic:
	$(call bench,$(CONFIG),logic)

pump: layout
	$(call bench,$(CP_CONFIG),pump,--corner $(CORNER) --samples 0)

# OUTSIDE CI
crossings:
	signoff run $(CROSSINGS)

# The output clock from a supply ramp and from pd at all 27 crossings of process, supply and
# temperature; CI starts it at 1.71 V and -40 C alone.
outclk-starts:
	$(call bench,$(CONFIG),outclk,--corner tt$(COMMA)ss$(COMMA)ff --at vdd=1.71$(COMMA)1.8$(COMMA)1.89 --at temp=-40$(COMMA)25$(COMMA)110 --at ramp_ns=20$(COMMA)0)

model-params: layout
	$(call bench,$(CONFIG),model,--corner tt --samples 0)
	cp $(SIM).model/spec/model/tt/model_params.txt tests/cases/model_params_tt.txt
	$(call bench,$(CONFIG),model,--corner ss --samples 0)
	cp $(SIM).model/spec/model/ss/model_params.txt tests/cases/model_params_ss.txt
	$(call bench,$(CONFIG),model,--corner ff --samples 0)
	cp $(SIM).model/spec/model/ff/model_params.txt tests/cases/model_params_ff.txt

plots: layout
	$(call bench,$(CONFIG),vco,--corner tt --samples 0)
	cp $(SIM).vco/spec/vco/tt/vco_tuning.png doc/img/vco_tuning.png
	$(call bench,$(CONFIG),loop,--corner tt --samples 0)
	$(PYTHON) tools/plot_lock.py $(SIM).loop/spec/loop/tt doc/img/lock_transient.png
	$(PYTHON) tools/plot_lock.py --model $(SIM).loop/spec/loop/tt doc/img/model_vs_transistors.png
	$(call bench,$(CONFIG),budget,--corner tt --samples 0)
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
	$(call bench,$(CONFIG),flow)

budget: layout
	$(call bench,$(CONFIG),budget,--corner $(CORNER) --samples 0)
	if [ "$(CORNER)" = tt ]; then cp $(SIM).budget/spec/budget/tt/phase_noise.png doc/img/phase_noise.png; fi

# QUICK START
# The bench's rows are read once more at the end, so that the pending ones are the last lines.
start:
	bash .ci/install
	$(MAKE) loop CORNER=tt
	$(PYTHON) tools/datasheet.py $(SIM).loop --output build/datasheet.md
	$(PENDING) $(SIM).loop
