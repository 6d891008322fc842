# Elvore build, tests and sign-off

# Python environment of our own, built from requirements.txt on first use
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
BENCH ?= macro
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(CONFIGS))

.PHONY: build netlists check-generated test sim signoff crossings clean build/rtl/elvore_cal_cosim.vvp

build: build/rtl/elvore_cal_cosim.vvp check-generated

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

# the controller as d_cosim runs it, rebuilt every time
build/rtl/elvore_cal_cosim.vvp: rtl/elvore_cal.sv rtl/elvore_cal_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s elvore_cal_cosim -o $@ rtl/elvore_cal_cosim.sv rtl/elvore_cal.sv

netlists: $(VENV)/ready
	$(PYTHON) tools/gen_netlists.py
	$(PYTHON) tools/gen_offset_bench.py
	$(PYTHON) tools/gen_offset_bench.py --calibrate-at 0 --read-at 70 --deck benches/offset_cal_0c_read_70c.sp
	$(PYTHON) tools/gen_offset_bench.py --calibrate-at 70 --read-at 0 --deck benches/offset_cal_70c_read_0c.sp

# the committed netlists and stimuli must be what the script types out now
check-generated: $(VENV)/ready
	rm -rf build/generated
	$(PYTHON) tools/gen_netlists.py --out build/generated/netlist --benches build/generated/benches
	$(PYTHON) tools/gen_offset_bench.py --out build/generated/offset
	diff -q build/generated/offset/offset.sp benches/offset.sp || exit 1
	diff -q build/generated/offset/offset_ctrl.spice benches/offset_ctrl.spice || exit 1
	$(PYTHON) tools/gen_offset_bench.py --calibrate-at 0 --read-at 70 --deck build/generated/offset/offset_cal_0c_read_70c.sp
	$(PYTHON) tools/gen_offset_bench.py --calibrate-at 70 --read-at 0 --deck build/generated/offset/offset_cal_70c_read_0c.sp
	diff -q build/generated/offset/offset_cal_0c_read_70c.sp benches/offset_cal_0c_read_70c.sp || exit 1
	diff -q build/generated/offset/offset_cal_70c_read_0c.sp benches/offset_cal_70c_read_0c.sp || exit 1
	for file in build/generated/netlist/*.spice; do diff -q $$file netlist/$$(basename $$file) || exit 1; done
	for file in build/generated/benches/*.spice; do diff -q $$file benches/$$(basename $$file) || exit 1; done

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

sim: build
	signoff sim signoff/elvore.toml $(BENCH) --corner $(CORNER)

# One job a core, and no more than memory holds: a whole-macro run peaks at about 3.0 GiB
JOBS ?= $(shell python3 -c "import os; gb = os.sysconf('SC_PAGE_SIZE') * os.sysconf('SC_PHYS_PAGES') / 2**30; print(max(1, min(os.cpu_count(), int(gb // 3.2))))")

signoff: build
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

# each block's shortest bench at the corner crossings, outside CI (about 40 runs)
crossings: build
	$(PYTHON) tools/crossings.py -j 3

clean:
	rm -rf build
