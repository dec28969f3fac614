# measrail builds

SHELL := /bin/bash

PYTHON ?= python3
CORNER ?= typical
CONFIG := signoff/measrail.toml
SEQUENCER := build/rtl/measrail_sequencer.vvp

.PHONY: all rtl test chain signoff crossings clean

all: rtl

# Compile the sequencer for d_cosim
rtl: $(SEQUENCER)

$(SEQUENCER): rtl/measrail_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Run the trim and measurement tests
test:
	$(PYTHON) -m pytest -v tests

# Run the whole chain at one corner and print its held readings
chain: rtl
	signoff sim $(CONFIG) chain --corner $(CORNER)

# Run the whole sign-off
signoff: rtl
	signoff run $(CONFIG)

# Run each block's shortest bench at the crossing corners, outside CI
CROSSINGS := slow_hot fast_cold_low shunt_low_cold shunt_high_hot
CROSSING_BENCHES := trim_dc hold buffer_step buffer_loop startup

crossings: rtl
	set -o pipefail; for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "crossings: $$bench at $$corner"; \
	    signoff sim runs/crossings.toml $$bench --corner $$corner --samples 0; \
	  done; \
	done 2>&1 | tee build/crossings.log

clean:
	rm -rf build
