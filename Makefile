# measrail builds

PYTHON ?= python3
CORNER ?= typical
CONFIG := signoff/measrail.toml
SEQUENCER := build/rtl/measrail_sequencer.vvp

.PHONY: all rtl test chain signoff clean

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

clean:
	rm -rf build
