CONFIG := signoff/frond_clock.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON ?= python3

.PHONY: check test signoff loop corners tau-cal vco pfdcp div plots budget layout datasheet

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER) --samples 0

corners:
	for corner in tt ss ff; do signoff sim $(CONFIG) loop --corner $$corner --samples 0 || exit 1; done

tau-cal:
	signoff sim $(CONFIG) taucal --corner $(CORNER) --samples 0

vco pfdcp div:
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

SIM := build/signoff/frond_clock.sim

plots:
	signoff sim $(CONFIG) vco --corner tt --samples 0
	cp $(SIM).vco/spec/vco/tt/vco_tuning.png doc/img/vco_tuning.png
	signoff sim $(CONFIG) loop --corner tt --samples 0
	$(PYTHON) tools/plot_lock.py $(SIM).loop/spec/loop/tt doc/img/lock_transient.png

budget layout datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1
