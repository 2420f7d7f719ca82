# ocafracmult build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/ocafracmult.toml
RTL := rtl/crossing_decode.sv rtl/track.sv
BUILD := build

.PHONY: all kit rtl synth test check sim bands plots clean

KIT_CELLS := INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R INVx3_ASAP7_75t_R DFFLQNx1_ASAP7_75t_R \
	DFFHQNx1_ASAP7_75t_R NAND2x1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R NOR2xp33_ASAP7_75t_R \
	AND2x2_ASAP7_75t_R

all: kit rtl

# Convert the kit cells the blocks use from the kit's schematic netlist
kit: $(BUILD)/kit/stamp

$(BUILD)/kit/stamp: tools/kitcells.py
	$(PYTHON) tools/kitcells.py $(BUILD)/kit $(KIT_CELLS)
	touch $@

# Build the tracking logic for Icarus and check it synthesises without latches
rtl: $(BUILD)/rtl/track_tb.vvp synth

$(BUILD)/rtl/track_tb.vvp: $(RTL) tests/rtl/track_tb.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(RTL) tests/rtl/track_tb.sv

synth: $(BUILD)/rtl/track_synth.log

$(BUILD)/rtl/track_synth.log: $(RTL)
	mkdir -p $(BUILD)/rtl
	TMPDIR=/tmp yosys -q -l $@ -p "read_slang $(RTL); synth -top track; select -assert-none t:\$$dlatch t:\$$_DLATCH_*"

# Run the RTL testbench and the measurement tests
test: rtl
	vvp -n $(BUILD)/rtl/track_tb.vvp
	$(PYTHON) -m pytest -q tests

# Everything CI runs: build, tests, then the whole sign-off
check: kit test
	signoff run $(CONFIG)

# The loop at the typical corner, printing its figures
sim: kit
	signoff sim $(CONFIG) loop --corner tt_0p70v_25c

bands: kit
	signoff sim $(CONFIG) bands

# Datasheet plots from the last whole sign-off run
plots:
	$(PYTHON) tools/plots.py

clean:
	rm -rf $(BUILD)
