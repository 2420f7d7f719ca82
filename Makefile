# ocafracmult build, tests and sign-off

CONFIG := signoff/ocafracmult.toml
RTL := rtl/crossing_decode.sv rtl/track.sv rtl/fcount.sv rtl/lockdet.sv rtl/refmon.sv rtl/regs.sv \
	rtl/seq.sv rtl/ocafracmult_ctrl.sv
RTL_TESTS := track_tb ctrl_reset_tb ctrl_tb
BUILD := build

# Python environment of the benches and tools, made on first use. signoff starts the command
# benches as python3, so the environment leads the path.
VENV := $(BUILD)/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv kit rtl synth test logic-reset check sim bands loop-corners routing-both injection-corners \
	wireload crossings plots power flow mux-long clean

KIT_CELLS := INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R INVx3_ASAP7_75t_R DFFLQNx1_ASAP7_75t_R \
	DFFHQNx1_ASAP7_75t_R NAND2x1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R NOR2xp33_ASAP7_75t_R \
	AND2x2_ASAP7_75t_R

all: kit rtl

# Make the Python environment
venv: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Convert the kit cells the blocks use from the kit's schematic netlist
kit: $(BUILD)/kit/stamp

$(BUILD)/kit/stamp: tools/kitcells.py $(VENV)/stamp
	$(PYTHON) tools/kitcells.py $(BUILD)/kit $(KIT_CELLS)
	touch $@

# Build the logic testbenches and both cosimulation wrappers for Icarus, and
# check that the logic synthesises without latches
rtl: $(RTL_TESTS:%=$(BUILD)/rtl/%.vvp) $(BUILD)/rtl/track_cosim.vvp \
	$(BUILD)/rtl/ocafracmult_ctrl_cosim.vvp synth

$(BUILD)/rtl/%_tb.vvp: $(RTL) tests/rtl/%_tb.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(RTL) tests/rtl/$*_tb.sv

$(BUILD)/rtl/track_cosim.vvp: rtl/track_cosim.sv rtl/track.sv rtl/crossing_decode.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wno-timescale -o $@ $^

$(BUILD)/rtl/ocafracmult_ctrl_cosim.vvp: rtl/ocafracmult_ctrl_cosim.sv $(RTL)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wno-timescale -o $@ $^

synth: $(BUILD)/rtl/track_synth.log $(BUILD)/rtl/ctrl_synth.log

$(BUILD)/rtl/track_synth.log: rtl/crossing_decode.sv rtl/track.sv
	mkdir -p $(BUILD)/rtl
	TMPDIR=/tmp yosys -q -l $@ -p "read_slang --top track $^; synth -top track; select -assert-none t:\$$dlatch t:\$$_DLATCH_*"

$(BUILD)/rtl/ctrl_synth.log: $(RTL)
	mkdir -p $(BUILD)/rtl
	TMPDIR=/tmp yosys -q -l $@ -p "read_slang --top ocafracmult_ctrl $(RTL); synth -top ocafracmult_ctrl; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; tee -o $(BUILD)/rtl/ctrl_synth_stat.txt stat"

# Run the logic testbenches and the measurement tests
test: rtl venv
	for bench in $(RTL_TESTS); do vvp -n $(BUILD)/rtl/$$bench.vvp || exit 1; done
	$(PYTHON) -m pytest -q tests

# The reset test of the control logic alone
logic-reset: $(BUILD)/rtl/ctrl_reset_tb.vvp
	vvp -n $<

# Everything CI runs: build, then the tests beside the whole sign-off. The tests take one core
# for three to five minutes, so they run while the sign-off's first benches start, and their
# log is printed once both have ended. Either failing fails the target.
check: kit rtl venv
	$(MAKE) --no-print-directory test > $(BUILD)/test.log 2>&1 & tests=$$!; \
	signoff run $(CONFIG); verdict=$$?; \
	wait $$tests; tested=$$?; \
	echo "== tests"; cat $(BUILD)/test.log; \
	if [ $$tested -ne 0 ]; then echo "check: the tests failed"; exit 1; fi; \
	exit $$verdict

# The loop at the typical corner, printing its figures
sim: kit
	signoff sim $(CONFIG) loop --corner tt_0p70v_25c

bands: kit
	signoff sim $(CONFIG) bands

# Supply power of the analog top locked at 10, split by block, at the typical corner
power: kit
	signoff sim $(CONFIG) power --corner tt_0p70v_25c

# The whole transistor loop at every corner, outside CI (over 30 minutes a corner)
loop-corners: kit
	LOOP_FORM=whole signoff sim $(CONFIG) loop -j 3 --out $(BUILD)/loop-corners

# The loop bench with both pairs fired on every quarter pulse (CONTROL bit 4), outside CI, for
# the datasheet's figures of that routing
routing-both: kit
	LOOP_ROUTING=both signoff sim $(CONFIG) loop -j 3 --out $(BUILD)/routing-both

# The loop's lock region with dense pulses at every corner, outside CI (30 to 55 minutes a corner)
injection-corners: kit
	LOOP_FORM=injection signoff sim $(CONFIG) loop -j 3 --out $(BUILD)/injection-corners

# The mux bench's long form at every corner, outside CI: about 20 reference cycles around each
# event and returns at three phases, one corner at a time with three transistor runs side by side
mux-long: kit
	MUX_FORM=long signoff sim $(CONFIG) mux -j 1 --out $(BUILD)/mux-long

# Every bench at every corner at its own and at twice its wire load, into doc/wire_load.md.
# WIRELOAD_ARGS narrows it, for example --bench pulse --corner tt_0p70v_25c.
JOBS ?= 2
wireload: kit
	$(PYTHON) tools/wireload.py -j $(JOBS) $(WIRELOAD_ARGS)

# The block benches at the crossings of process, temperature, supply and passives,
# into doc/crossings.md
crossings: kit
	$(PYTHON) tools/crossings.py -j $(JOBS) $(CROSSINGS_ARGS)

# The kit's stock OpenROAD flow on the logic, timed at its slow and fast corners
flow: venv
	bash flow/run.sh

# Datasheet plots from the last whole sign-off run
plots: venv
	$(PYTHON) tools/plots.py

clean:
	rm -rf $(BUILD)
