PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DCIN ?= 0.6
STDCELL_V = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: all setup seq unit signoff test main clean crossings model

all: seq layout

# SET-UP
setup:
	bash scripts/setup.sh

# SEQUENCER NETLIST
seq: build/seq/nelka_seq.sp build/seq/nelka_seq_gl.vvp

build/seq/nelka_seq.sp build/seq/nelka_seq_gl.v &: rtl/nelka_seq.sv scripts/synth_seq.ys scripts/seq_netlist.py
	mkdir -p build/seq
	yosys -q -l build/seq/synth.log -s scripts/synth_seq.ys
	$(PYTHON) scripts/seq_netlist.py build/seq/nelka_seq.json nelka_seq -o build/seq/nelka_seq.sp

# The kit's cell models draw one "sorry: ifnone" line per edge path, because Icarus skips their specify
# blocks, so the log is shown only when the compile fails.
build/seq/nelka_seq_gl.vvp: build/seq/nelka_seq_gl.v
	@test -n "$(PDK_ROOT)" || { echo "seq: PDK_ROOT is not set" >&2; exit 1; }
	iverilog -g2005 -s nelka_seq_gl -o $@ build/seq/nelka_seq_gl.v $(STDCELL_V)/sg13g2_udp.v $(STDCELL_V)/sg13g2_stdcell.v \
		2> build/seq/iverilog.log || { cat build/seq/iverilog.log >&2; exit 1; }

# OWN TESTS
unit:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: seq layout
	bash scripts/signoff_all.sh $(CONFIGS)

test: setup seq layout unit signoff

# MAIN JOB
main: setup seq layout
	signoff sim signoff/nelka_sigma.toml conversion --corner tt --samples 0 --at dcin=$(DCIN)

clean:
	rm -rf build spec

# CROSSINGS
# The shortest bench of each block at the crossings of the specification's ranges, outside CI.
crossings: seq layout
	signoff sim crossings/crossings.toml bias_start ota1_loop ota2_loop vg_step dac_timing -j 3 --out build/crossings
	$(PYTHON) scripts/crossings_report.py build/crossings -o doc/crossings.rst

# INT1 LAYOUT
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png

layout:
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/int1.py

layout-png: layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r scripts/layout_png.py

# BEHAVIOURAL MODEL
# Verilates model/nelka_model.sv into build/model. The signoff bench model builds its own copy with Icarus.
model:
	$(PYTHON) scripts/model_run.py --build-only

# SEQUENCER VIEWS
# One conversion at tt with each view of the sequencer, then the bits after DVALID compared. The
# transistor-level run takes about 40 CPU-minutes, so this stays out of CI.
SEQ_COMPARE = build/seq-compare

.PHONY: seq-compare

seq-compare: seq layout
	signoff sim signoff/nelka_sigma.toml conversion --corner tt --samples 0 --at dcin=0.6 --out $(SEQ_COMPARE)/cosim
	signoff sim signoff/nelka_sigma.toml conversion_gates --corner tt --samples 0 --at dcin=0.6 --out $(SEQ_COMPARE)/gates
	$(PYTHON) scripts/seq_compare.py $(SEQ_COMPARE)/cosim/spec/conversion/tt_dcin_0.6/conversion.dat \
		$(SEQ_COMPARE)/gates/spec/conversion_gates/tt_dcin_0.6/conversion.dat > $(SEQ_COMPARE)/result.txt; \
		status=$$?; cat $(SEQ_COMPARE)/result.txt; exit $$status
