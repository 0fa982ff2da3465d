# Lervia build and checks

IVERILOG ?= iverilog
IVFLAGS  := -g2012 -Wall
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/lervia.toml

.PHONY: all tile test check clean

all: build/wake_sequencer.vvp

# Compile the sequencer for d_cosim
build/wake_sequencer.vvp: rtl/wake_sequencer.sv | build
	$(IVERILOG) $(IVFLAGS) -s wake_sequencer -o $@ $<

build:
	mkdir -p $@

# Run the whole tile at typical
tile: all
	$(SIGNOFF) sim $(CONFIG) tile --corner tt

# Run the measurement tests
test:
	$(PYTHON) -m pytest -v tests

# Run the tests and the whole sign-off
check: all test
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
