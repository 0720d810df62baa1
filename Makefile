# ==============================================================================
# Makefile  kirtle-fscv build, main run and tests
# ==============================================================================
CONFIG  := signoff/fscv.toml
VVP     := build/rtl/fscv_ctrl.vvp
CORNER  ?= typical

.PHONY: all rtl sim test signoff clean

all: rtl

# conversion logic for d_cosim
rtl: $(VVP)

$(VVP): rtl/fscv_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# fine-range scan at the typical corner: frame codes and the dopamine reading
sim: rtl
	signoff sim $(CONFIG) scan --corner $(CORNER) --at coarse=0

# what CI runs
test: rtl
	bash tests/run.sh

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
