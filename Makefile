SHELL := /bin/bash
# Novarail build and check targets. `make run` is the main job, `make test` the whole check.
PYTHON ?= python3
# the layout scripts need the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/novarail.toml
CONFIGS := signoff/core.toml signoff/novarail.toml
GENERATED := spice/core.spice spice/novarail.spice \
	benches/function.sp benches/access.sp benches/leakage.sp benches/energy.sp \
	benches/pattern.sp benches/core_tunemap.sp benches/clocking.sp benches/control.sp benches/wake.sp rtl/repair_table.svh

.PHONY: all generate layout picture check-generated pytest signoff pending run test clean crossings vtune-curve \
	clocking repair-yield datasheet-plots lint reset flow

all: generate

# netlists and decks from their generators
generate:
	$(PYTHON) spice/generate.py
	$(PYTHON) benches/generate.py
	$(PYTHON) benches/wake_deck.py
	$(PYTHON) rtl/generate.py

# the drawn leaves' GDS, each by its own script every time (a fraction of a second each)
LEAVES = core precharge writedriver outlatch senseamp rowdriver
layout:
	for leaf in $(LEAVES); do $(KLAYOUT_PYTHON) layout/$$leaf.py || exit 1; done

# BIST logic: Verilator lint, the reset test in Icarus, and the OpenROAD flow with STA and the
# kit's DRC (work in build/flow, a few minutes on two cores)
lint: generate
	verilator --lint-only -Wall -Irtl rtl/novarail_bist.sv

reset: generate
	$(PYTHON) benches/reset.py

flow: generate
	$(PYTHON) benches/flow.py

# pictures of the drawn leaves for the documents
picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py $(LEAVES)

# the committed netlists and decks must be what the generators write now
check-generated: generate
	git diff --exit-code -- $(GENERATED)

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider --runslow tests

# the whole sign-off of every configuration; SIGNOFF FAIL or ERROR stops the build, OPEN lists
# what is pending. The drawn leaves' configurations run one after another on one core beside the
# macro's seven, so that their checks and extractions overlap the macro's long testbenches.
signoff: generate layout
	mkdir -p build
	( status=0; for leaf in $(LEAVES); do \
	    signoff run signoff/$$leaf.toml -j 1 > build/signoff.$$leaf.log 2>&1 || status=1; \
	  done; exit $$status ) & leaves=$$!; \
	signoff run signoff/novarail.toml -j 7 2>&1 | tee build/signoff.novarail.log; \
	macro=$${PIPESTATUS[0]}; wait $$leaves; leaves_status=$$?; \
	for leaf in $(LEAVES); do cat build/signoff.$$leaf.log; done; \
	for log in $(foreach leaf,$(LEAVES),build/signoff.$(leaf).log) build/signoff.novarail.log; do \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$log: no passing verdict"; exit 1; }; \
	done; \
	test $$macro -eq 0 && test $$leaves_status -eq 0

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# main job: the checkerboard and its inverse written and read at the typical corner
run: generate
	signoff sim $(CONFIG) function --corner tt

test: check-generated pytest signoff pending

# crossings of the ranges, outside CI: each block's shortest bench once. Fast and hot at the low
# supply is ff at 1.08 V and 70 C. Slow and cold is the ss corner itself (1.08 V, 0 C), where CI
# runs access, offset and sample; retention and the core's tuning map run there once here. Every
# bench runs even when one misses a row; the target fails at the end if any did.
FAST_HOT := --corner ff --at vdd=1.08 --at temp=70
SLOW_COLD := --corner ss
crossings: generate layout
	status=0; \
	signoff sim $(CONFIG) access $(FAST_HOT) --at tuning=0,15 -j 2 --out build/crossings/access || status=1; \
	signoff sim $(CONFIG) control $(FAST_HOT) --at clock_high=0.5n,4n -j 2 --out build/crossings/control || status=1; \
	signoff sim $(CONFIG) clocking $(FAST_HOT) --at tuning=15 --at period=5n --at clock_high=0.5n --out build/crossings/clocking || status=1; \
	signoff sim $(CONFIG) control $(SLOW_COLD) --at clock_high=0.5n,4n -j 2 --out build/crossings/control_ss || status=1; \
	signoff sim $(CONFIG) clocking $(SLOW_COLD) --at tuning=15 --at period=5n --at clock_high=0.5n --out build/crossings/clocking_ss || status=1; \
	signoff sim $(CONFIG) offset $(FAST_HOT) -j 2 --out build/crossings/offset || status=1; \
	signoff sim $(CONFIG) retention $(FAST_HOT) -j 2 --out build/crossings/retention || status=1; \
	signoff sim $(CONFIG) sample $(FAST_HOT) -j 2 --out build/crossings/sample || status=1; \
	signoff sim signoff/core.toml tunemap $(FAST_HOT) --out build/crossings/tune_map || status=1; \
	signoff sim $(CONFIG) retention $(SLOW_COLD) -j 2 --out build/crossings/retention_ss || status=1; \
	signoff sim signoff/core.toml tunemap $(SLOW_COLD) --out build/crossings/tune_map_ss || status=1; \
	exit $$status

# repair against the tuning voltage, outside CI: two dies at ss and 0 C, about 30 minutes on 2 cores
VTUNE_STEPS := 0.025,0.05,0.1
VTUNE_SIM := signoff sim $(CONFIG) sample --corner ss --at temp=0 --at vtune=$(VTUNE_STEPS) -j 2 --out build/signoff/vtune_curve
vtune-curve:
	$(VTUNE_SIM)
	$(PYTHON) benches/vtune_curve.py build/signoff/vtune_curve --vtune $(VTUNE_STEPS) \
		--command "$(VTUNE_SIM)" --output doc/results/vtune_curve.csv

clean:
	rm -rf build

# CLK high and low times and the shortest cycle at ss, 0 and 70 C, in the slowest state, outside
# CI: high times down to 0.5 ns and low times down to 0.5 ns at the 5 ns cycle, then the cycle
# down past its first failure with CLK high for 0.5 ns, about 25 minutes on 6 cores
CLOCKING_AT := --at temp=0,70 --at tuning=15
CLOCKING_SIM := signoff sim $(CONFIG) clocking --corner ss $(CLOCKING_AT) -j 6
CLOCKING_PHASE := --at period=5n --at clock_high=0.5n,1n,1.5n,2.5n,3.5n,4n,4.5n
CLOCKING_CYCLE := --at period=2.5n,3n,3.5n,4n,4.5n --at clock_high=0.5n
# A point that reads bits wrong makes signoff sim exit 1, and the sweeps look for such points,
# so make goes on past them; clocking_table.py then fails on any point of the sweeps that has no
# run, and on any run that printed no bit count.
clocking: generate layout
	-$(CLOCKING_SIM) $(CLOCKING_PHASE) --out build/clocking/phase
	-$(CLOCKING_SIM) $(CLOCKING_CYCLE) --out build/clocking/cycle
	$(PYTHON) benches/clocking_table.py \
		--run build/clocking/phase "$(CLOCKING_AT) $(CLOCKING_PHASE)" \
		--run build/clocking/cycle "$(CLOCKING_AT) $(CLOCKING_CYCLE)" \
		--command "$(CLOCKING_SIM) $(CLOCKING_PHASE); $(CLOCKING_SIM) $(CLOCKING_CYCLE)" \
		--output doc/results/clocking.csv

# repair yield of the BIST on the model at ss and 0 C, outside CI: each die is the bist testbench's
# own 256 cells at 50 and 100 mV, a few CPU minutes a run. repair_yield.py then judges every die
# against one fixed threshold per margin, set from the dies' untuned margins, and fails on any
# die that printed no figure.
REPAIR_YIELD_SIM := signoff sim $(CONFIG) bist --corner ss -j 2 --samples 20 --at vtune=0.05,0.1
repair-yield: generate layout
	-$(REPAIR_YIELD_SIM) --out build/repair_yield
	$(PYTHON) benches/repair_yield.py build/repair_yield --output doc/results/repair_yield.csv \
		--command "$(REPAIR_YIELD_SIM) --out build/repair_yield; python3 benches/repair_yield.py build/repair_yield"
	$(PYTHON) doc/plots.py draw

# datasheet plots from the results in doc/results
datasheet-plots:
	$(PYTHON) doc/plots.py draw
