# ==============================================================================
# Makefile  kirtle-fscv build, main run and tests
# ==============================================================================
CONFIG  := signoff/fscv.toml
VVP     := build/rtl/fscv_ctrl.vvp
CORNER  ?= typical

.PHONY: all rtl sim test signoff layout extract layout-png datasheet readme-check clean

all: rtl

# conversion logic for d_cosim
rtl: $(VVP)

$(VVP): rtl/fscv_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# one fine-range scan: frame codes and the dopamine step read back
sim: rtl extract
	bash tools/sim_scan.sh $(CORNER)

# what CI runs
test: rtl
	bash tests/run.sh

signoff: rtl extract
	signoff run $(CONFIG)

# DAC layout in Magic batch, GDS only (drawn again on every call)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DAC_GDS := build/gds/fscv_dac.gds

layout:
	mkdir -p $(dir $(DAC_GDS))
	rm -f $(DAC_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fscv_dac.tcl </dev/null >build/gds/fscv_dac.log 2>&1 \
	  || { tail -20 build/gds/fscv_dac.log; exit 1; }
	@test -s $(DAC_GDS) || { tail -20 build/gds/fscv_dac.log; exit 1; }

# DAC extraction for the channel runs: Magic's flat netlist through signoff,
# then its parallel fingers merged
DAC_FLAT   := build/extracted/fscv_dac.spice
DAC_MERGED := build/extracted/fscv_dac_merged.spice

extract:
	@test -s $(DAC_GDS) || $(MAKE) layout
	signoff extract signoff/fscv_dac.toml fscv_dac
	tclsh tools/merge_fingers.tcl $(DAC_FLAT) $(DAC_MERGED)

# picture of the DAC layout for the documents
layout-png: layout
	$(PYTHON_EXE) tools/plot_layout.py $(DAC_GDS) doc/fscv_dac_layout.png

# datasheet and its curves from a sign-off run, which must be named
# (make datasheet RUN_DIR=... RUN="CI 1234abc"), and README's results table
# checked against the same run
RUN_DIR ?= build/signoff
RUN     ?=

datasheet:
	@test -n "$(RUN)" || { echo "name the run: make datasheet RUN='CI 1234abc'"; exit 1; }
	python3 tools/datasheet.py --run-dir $(RUN_DIR) --run "$(RUN)" --out doc

readme-check:
	@test -n "$(RUN)" || { echo "name the run: make readme-check RUN='CI 1234abc'"; exit 1; }
	python3 tools/datasheet.py --run-dir $(RUN_DIR) --run "$(RUN)" --check-readme README.md

clean:
	rm -rf build
