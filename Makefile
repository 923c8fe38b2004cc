CONFIG := signoff/frond_clock.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: check test signoff loop corners tau-cal vco pfdcp div budget layout datasheet

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

corners:
	for corner in tt ss ff; do signoff sim $(CONFIG) loop --corner $$corner || exit 1; done

tau-cal:
	signoff sim $(CONFIG) taucal --corner $(CORNER)

vco pfdcp div:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

budget layout datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1
