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

# DATASHEET
# SPEC is the spec folder of a signoff run and RUN names that run in the table's first line, e.g.
#   make datasheet SPEC=build/signoff/nelka_sigma/spec RUN="the CI run of 0438b04"
.PHONY: datasheet plots model-plots

datasheet:
	@test -n "$(SPEC)" || { echo "datasheet: give SPEC=<signoff spec folder>" >&2; exit 1; }
	@test -n "$(RUN)" || { echo "datasheet: give RUN=<name of that run>" >&2; exit 1; }
	$(PYTHON) scripts/datasheet_table.py $(SPEC) --run "$(RUN)" -o doc/datasheet_table.rst

# PLOTS
# vg_step, wakeup and ota1_loop come from the tt runs under SPEC, named by RUN.
plots: layout-png
	@test -n "$(SPEC)" || { echo "plots: give SPEC=<signoff spec folder>" >&2; exit 1; }
	@test -n "$(RUN)" || { echo "plots: give RUN=<name of that run>" >&2; exit 1; }
	$(PYTHON) scripts/plots.py vg_step $(SPEC)/vg_step/tt --run "$(RUN)" -o doc/vg_step_tt.png
	$(PYTHON) scripts/plots.py wakeup $(SPEC)/wakeup/tt --run "$(RUN)" -o doc/wakeup_tt.png
	$(PYTHON) scripts/plots.py ota1_loop $(SPEC)/ota1_loop/tt --run "$(RUN)" -o doc/ota1_loop_tt.png

# MODEL_RUN is the model bench's folder, one subfolder a corner, each with its model.params.
model-plots: model
	@test -n "$(MODEL_RUN)" || { echo "model-plots: give MODEL_RUN=<model bench folder>" >&2; exit 1; }
	@test -n "$(RUN)" || { echo "model-plots: give RUN=<name of that run>" >&2; exit 1; }
	$(PYTHON) scripts/model_plots.py $(MODEL_RUN) --run "$(RUN)" --out-dir doc
