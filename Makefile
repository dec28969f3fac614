# measrail builds

SHELL := /bin/bash

PYTHON ?= python3
CORNER ?= typical
CONFIG := signoff/measrail.toml
SEQUENCER := build/rtl/measrail_sequencer.vvp
LEF := build/lef/measrail.lef

.PHONY: all rtl test chain signoff crossings clean

all: rtl layout lef

# Compile the sequencer for d_cosim
rtl: $(SEQUENCER)

$(SEQUENCER): rtl/measrail_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Run the trim and measurement tests
# The LEF test reads the macro's abstract, so a fresh clone draws it first.
test: $(LEF)
	$(PYTHON) -m pytest -v tests

# Run the whole chain at one corner and print its held readings
# The benches simulate the drawn cells' extractions, so a fresh clone draws the layouts first.
chain: rtl build/layout/measrail.gds
	signoff sim $(CONFIG) chain --corner $(CORNER)

# Run the whole sign-off
signoff: rtl build/layout/measrail.gds
	signoff run $(CONFIG)

# Run each block's shortest bench at the crossing corners, outside CI
# Every bench runs even after one fails, and the target fails if any did.
CROSSINGS := slow_hot_low_supply fast_hot_high_supply fast_cold_low_supply
CROSSING_BENCHES := trim_dc hold buffer_step buffer_loop startup bias_loop

crossings: rtl
	set -o pipefail; ( failed=0; for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "crossings: $$bench at $$corner"; \
	    signoff sim runs/crossings.toml $$bench --corner $$corner --samples 0 \
	      || { echo "crossings: $$bench failed at $$corner"; failed=1; }; \
	  done; \
	done; exit $$failed ) 2>&1 | tee build/crossings.log

# Run the whole chain with the monitored rail off and ramping, outside CI
.PHONY: rail
rail: rtl
	signoff sim runs/crossings.toml rail --corner $(CORNER)

# Run the whole chain with loads far above the trimmed range, outside CI
.PHONY: overrange
overrange: rtl
	for corner in slow_cold fast_hot; do \
	  signoff sim runs/crossings.toml overrange --corner $$corner --samples 0 -j 1 \
	    --out build/sim/overrange_$$corner || exit 1; \
	done

# Run a pair of temperature frames in the whole macro in transient, outside CI
.PHONY: temperature-frame
temperature-frame: rtl
	for corner in typical hot_high_shunt; do \
	  signoff sim runs/crossings.toml temperature_frame --corner $$corner --samples 0 -j 1 \
	    --out build/sim/temperature_frame_$$corner || exit 1; \
	done

# Sweep the load to 40 mA at the trimmed codes for the linear limit, outside CI
.PHONY: linear-limit
linear-limit: rtl
	for corner in slow_cold fast_hot; do \
	  signoff sim runs/crossings.toml linear_limit --corner $$corner --samples 0 || exit 1; \
	done

# Run the model over a long processor-current record, outside CI
# PARAMETERS names the folder of measrail_parameters.svh and measrail_trim.svh.
PARAMETERS ?= rtl/bench/typical

.PHONY: record
record:
	$(PYTHON) -m measrail.record --parameters $(PARAMETERS)

# Make the typical corner's model parameters that the logic bench and the record use
# The model bench writes both files into its run folder, and they are copied
# beside the testbenches with a line that names this target. SIM_OPTIONS passes
# options to signoff sim, such as --schematic while a layout is redrawn.
MODEL_RUN := build/signoff/measrail.sim.model/spec/model/typical
SIM_OPTIONS ?=

.PHONY: bench-parameters
bench-parameters: rtl
	signoff sim $(CONFIG) model --corner typical --samples 0 -j 2 $(SIM_OPTIONS)
	for file in measrail_parameters.svh measrail_trim.svh; do \
	  sed '3a // Copied into rtl/bench/typical by make bench-parameters.' $(MODEL_RUN)/$$file > rtl/bench/typical/$$file || exit 1; \
	done

# Fit the temperature correction at tt, ss and ff and write its coefficients
# The three corners run at typical supplies, passives and shunt. The file is
# committed, and the five corners of the sign-off judge it in the drift rows.
# SIM_OPTIONS passes options to signoff sim, such as --schematic.
CHARACTERISE_CORNERS := typical slow_typical fast_typical

.PHONY: temperature-coefficients
temperature-coefficients: rtl
	for corner in $(CHARACTERISE_CORNERS); do \
	  signoff sim runs/characterisation.toml characterise --corner $$corner --samples 0 -j 1 \
	    $(SIM_OPTIONS) --out build/sim/characterise_$$corner || exit 1; \
	done
	$(PYTHON) -m measrail.characterise fit \
	  $(foreach corner,$(CHARACTERISE_CORNERS),build/sim/characterise_$(corner)/spec/characterise/$(corner)/points.json) \
	  --out measrail/temperature_coefficients.toml

# Take the sequencer through the kit's OpenROAD flow and time both corners
.PHONY: flow
flow:
	bash flow/run.sh build/flow

# Draw the layouts in Magic, then add the rppd layer that Magic leaves out
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/buffer.gds build/layout/front_end.gds build/layout/bias.gds \
  build/layout/measrail.gds

.PHONY: layout pictures
layout:
	rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl < /dev/null
	$(PYTHON_EXE) layout/extblock.py $(LAYOUTS)

# Draw the layouts when a target needs the top and none is built yet
build/layout/measrail.gds:
	$(MAKE) layout

# Write the macro's LEF abstract from the drawn top
# A failed run leaves no LEF behind, so the next make tries again.
.PHONY: lef
lef: $(LEF)

$(LEF): build/layout/measrail.gds layout/lef.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null
	test -s $@

# Render the layout pictures for the documentation
pictures: layout
	for gds in $(LAYOUTS); do \
	  $(PYTHON_EXE) layout/picture.py $$gds doc/layout/$$(basename $$gds .gds).png || exit 1; \
	done

# Draw the datasheet's plots and tables from the last sign-off run and record
.PHONY: datasheet
datasheet:
	$(PYTHON) -m measrail.datasheet

clean:
	rm -rf build
