SHELL := /bin/bash
# Novarail build and check targets. `make run` is the main job, `make test` the whole check.
PYTHON ?= python3
CONFIG := signoff/novarail.toml
GENERATED := spice/decoder.spice spice/column.spice spice/novarail.spice \
	benches/function.sp benches/access.sp benches/leakage.sp benches/energy.sp benches/tunemap.sp

.PHONY: all generate check-generated pytest signoff pending run test vtune-curve clean

all: generate

# netlists and decks from their generators
generate:
	$(PYTHON) spice/generate.py
	$(PYTHON) benches/generate.py

# the committed netlists and decks must be what the generators write now
check-generated: generate
	git diff --exit-code -- $(GENERATED)

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider --runslow tests

# the whole sign-off; SIGNOFF FAIL or ERROR stops the build, OPEN lists what is pending
signoff: generate
	mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; test $${PIPESTATUS[0]} -eq 0
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# main job: the checkerboard and its inverse written and read at the typical corner
run: generate
	signoff sim $(CONFIG) function --corner tt

test: check-generated pytest signoff pending

# repair against the tuning voltage, outside CI: two dies at ss and 0 C, about 30 minutes on 2 cores
VTUNE_STEPS := 0.025,0.05,0.1
VTUNE_SIM := signoff sim $(CONFIG) sample --corner ss --at temp=0 --at vtune=$(VTUNE_STEPS) -j 2 --out build/signoff/vtune_curve
vtune-curve:
	$(VTUNE_SIM)
	$(PYTHON) benches/vtune_curve.py build/signoff/vtune_curve --vtune $(VTUNE_STEPS) \
		--command "$(VTUNE_SIM)" --output doc/results/vtune_curve.csv

clean:
	rm -rf build
