# Lervia build and checks

IVERILOG ?= iverilog
IVFLAGS  := -g2012 -Wall
PYTHON   ?= python3
SIGNOFF  ?= signoff
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   := signoff/lervia.toml

.PHONY: all layout tile test check crossings clean

all: build/wake_sequencer.vvp

# Compile the sequencer for d_cosim
build/wake_sequencer.vvp: rtl/wake_sequencer.sv | build
	$(IVERILOG) $(IVFLAGS) -s wake_sequencer -o $@ $<

build:
	mkdir -p $@

# Draw the pixel
layout: build/layout/pixel.gds

build/layout/pixel.gds: $(wildcard layout/*.tcl) | build
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pixel.tcl < /dev/null

# Run the whole tile at typical
tile: all
	$(SIGNOFF) sim $(CONFIG) tile --corner tt

# Run the measurement tests
test:
	$(PYTHON) -m pytest -v tests

# Run the tests and the whole sign-off
check: all layout test
	$(SIGNOFF) run signoff/pixel.toml
	$(SIGNOFF) run $(CONFIG)

# Run each block's shortest bench at the crossings, outside CI
CROSSING_BENCHES := pr_loop ca_loop threshold late_ack supply wakeup
CROSSING_CORNERS := ff_hot_low,ss_cold_high,ff_rc_high,ss_rc_low
crossings: all
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 2 --out build/crossings

clean:
	rm -rf build
