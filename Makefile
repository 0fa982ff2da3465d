# Lervia build and checks

IVERILOG ?= iverilog
IVFLAGS  := -g2012 -Wall
PYTHON   ?= python3
SIGNOFF  ?= signoff
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   := signoff/lervia.toml

.PHONY: all layout tile test logic model fan sweep check crossings threshold-crossings flow clean

all: build/wake_sequencer.vvp

# Compile the sequencer for d_cosim
build/wake_sequencer.vvp: rtl/wake_sequencer.sv | build
	$(IVERILOG) $(IVFLAGS) -s wake_sequencer -o $@ $<

build:
	mkdir -p $@

# Draw the pixel and the bias generator
layout: build/layout/pixel.gds build/layout/biasgen.gds

build/layout/pixel.gds: $(filter-out layout/biasgen.tcl,$(wildcard layout/*.tcl)) | build
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pixel.tcl < /dev/null

build/layout/biasgen.gds: layout/biasgen.tcl | build
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/biasgen.tcl < /dev/null

# Run the whole tile at typical
tile: all layout
	$(SIGNOFF) sim $(CONFIG) tile --corner tt

# Run the measurement tests
test:
	$(PYTHON) -m pytest -v tests

# Run the sequencer bench and the reset test
logic:
	tests/logic/run.sh

# Run the tests and the whole sign-off
check: all layout test
	$(SIGNOFF) run signoff/pixel.toml
	$(SIGNOFF) run signoff/biasgen.toml
	$(SIGNOFF) run $(CONFIG)

# Run each block's shortest bench at the crossings, outside CI
CROSSING_BENCHES := pr_loop ca_loop threshold late_ack supply wakeup
CROSSING_CORNERS := ff_hot_low,ss_cold_high,ff_rc_high,ss_rc_low
crossings: all layout
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 2 --out build/crossings

# Run the threshold benches at every supply, temperature and process crossing, outside CI
THRESHOLD_JOBS ?= 4
THRESHOLD_CORNERS := tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high,ss_cold_high,ss_hot_low,ss_hot_high,ff_cold_low,ff_cold_high,ff_hot_low
threshold-crossings: all layout
	$(SIGNOFF) sim crossings/thresholds.toml threshold spacing --corner $(THRESHOLD_CORNERS) --samples 0 -j $(THRESHOLD_JOBS) --out build/threshold-crossings

# Characterise the pixel at typical and refresh the model's committed parameters
model: all layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model
	cp build/model/spec/model/tt/pixel_parameters.svh model/pixel_parameters.svh

# Turn the fan over the model array for longer records, at each speed
FAN_SPEEDS := 2 10 50
FAN_REVOLUTIONS := 5
fan: | build
	mkdir -p build/fan
	@for speed in $(FAN_SPEEDS); do \
		$(IVERILOG) $(IVFLAGS) -I model -s fan_tb -Pfan_tb.REVOLUTIONS_PER_S=$$speed.0 \
			-Pfan_tb.REVOLUTIONS=$(FAN_REVOLUTIONS) -o build/fan/fan_$$speed.vvp \
			model/pixel_model.sv model/fan_tb.sv || exit 1; \
		vvp -n build/fan/fan_$$speed.vvp | tee build/fan/fan_$$speed.log || exit 1; \
	done

# Sweep the model's thresholds over the whole photocurrent range at two ramp rates
SWEEP_BACKGROUNDS := 2e-11 6.3e-11 2e-10 6.3e-10 2e-9 6.3e-9 2e-8 6.3e-8 2e-7
SWEEP_RATES := 0.5 2.0
sweep: | build
	mkdir -p build/sweep
	@for rate in $(SWEEP_RATES); do for background in $(SWEEP_BACKGROUNDS); do \
		$(IVERILOG) $(IVFLAGS) -I model -s threshold_tb -Pthreshold_tb.BACKGROUND=$$background \
			-Pthreshold_tb.RATE_PER_MS=$$rate -o build/sweep/threshold.vvp \
			model/pixel_model.sv model/threshold_tb.sv || exit 1; \
		echo "background $$background A, ramp $$rate per ms"; \
		vvp -n build/sweep/threshold.vvp | grep -E '^model_(on|off) ' || exit 1; \
	done; done | tee build/sweep/sweep.log

# Place and route the sequencer
flow:
	flow/run.sh

clean:
	rm -rf build
