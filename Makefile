PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DCIN ?= 0.6

.PHONY: all setup seq unit signoff test main clean

all: seq

# SET-UP
setup:
	bash scripts/setup.sh

# SEQUENCER NETLIST
seq: build/seq/nelka_seq.sp

build/seq/nelka_seq.sp: rtl/nelka_seq.sv scripts/synth_seq.ys scripts/seq_netlist.py
	mkdir -p build/seq
	yosys -q -l build/seq/synth.log -s scripts/synth_seq.ys
	$(PYTHON) scripts/seq_netlist.py build/seq/nelka_seq.json nelka_seq -o $@

# OWN TESTS
unit:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: seq
	bash scripts/signoff_all.sh $(CONFIGS)

test: setup seq unit signoff

# MAIN JOB
main: setup seq
	signoff sim signoff/nelka_sigma.toml conversion --corner tt --samples 0 --at dcin=$(DCIN)

clean:
	rm -rf build spec
