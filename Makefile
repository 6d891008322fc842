# Elvore build, tests and sign-off

PYTHON ?= python3
BENCH ?= macro
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(CONFIGS))

.PHONY: build netlists check-generated test sim signoff clean build/rtl/elvore_cal_cosim.vvp

build: build/rtl/elvore_cal_cosim.vvp check-generated

# the controller as d_cosim runs it, rebuilt every time
build/rtl/elvore_cal_cosim.vvp: rtl/elvore_cal.sv rtl/elvore_cal_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s elvore_cal_cosim -o $@ rtl/elvore_cal_cosim.sv rtl/elvore_cal.sv

netlists:
	$(PYTHON) tools/gen_netlists.py

# the committed netlists and stimuli must be what the script types out now
check-generated:
	rm -rf build/generated
	$(PYTHON) tools/gen_netlists.py --out build/generated/netlist --benches build/generated/benches
	for file in build/generated/netlist/*.spice; do diff -q $$file netlist/$$(basename $$file) || exit 1; done
	for file in build/generated/benches/*.spice; do diff -q $$file benches/$$(basename $$file) || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

sim: build
	signoff sim signoff/elvore.toml $(BENCH) --corner $(CORNER)

signoff: build
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
