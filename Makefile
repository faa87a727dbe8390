# maaqfe build and sign-off

CONFIG := signoff/maaqfe.toml
CORNER ?= tt
BENCH ?= pulse
VVP := build/logic/selftest_cosim.vvp

.PHONY: all logic model pulse bench corners test unit signoff pending enc curves plots drift gds merged layout_png flow records clean user

all: logic model gds

# self-test sequencer for the whole-channel bench (Icarus through ngspice's d_cosim)
logic: $(VVP)

$(VVP): rtl/selftest_seq.sv benches/selftest_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s selftest_cosim -o $@ benches/selftest_cosim.sv rtl/selftest_seq.sv

# the channel's Verilog-A model, compiled for ngspice
model: build/model/maaqfe_channel.osdi

build/model/maaqfe_channel.osdi: model/maaqfe_channel.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# the whole channel at typical on one 90,000-electron event
pulse: logic gds
	signoff sim $(CONFIG) pulse --corner tt --samples 0 | sed -n '1p' | tr ',' '\n' | grep -E 'peak_mv|peaking_us|hits'

# one bench at one corner, e.g. make bench BENCH=noise CORNER=ff_hot
bench: logic gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# one bench at every corner
corners: logic gds
	signoff sim $(CONFIG) $(BENCH) --samples 0

# everything CI runs
test: unit logic gds merged signoff pending

unit:
	@mkdir -p build
	tclsh tests/measure_test.tcl
	tclsh tests/merge_test.tcl
	tclsh tests/logic/run.tcl | tee build/logic_test.log
	@grep -q '^PASS' build/logic_test.log || { echo "logic test: no PASS line"; exit 1; }

# the drawn core on its own, the channel drawn whole, then every row on the extracted leaves
signoff: logic gds merged
	signoff run signoff/csa_core.toml
	signoff run signoff/maaqfe_channel.toml
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@test -f signoff/pending
	@grep -vE '^\s*(#|$$)' signoff/pending || { test $$? -eq 1 && echo "none"; }

# M1 sizing sweep and its plot
enc:
	tclsh scripts/enc_sweep.tcl -plot doc/enc_sweep.png

# the datasheet's curves from bench runs at the corners (results in build/plots)
curves: logic gds
	tclsh scripts/plots.tcl

plots: enc curves layout_png

# shaped baseline against temperature and supply at tt, outside CI
drift: logic gds
	signoff sim $(CONFIG) offsets --corner tt --samples 0 --at temp=0,27,70 --out build/drift/temp
	signoff sim $(CONFIG) offsets --corner tt --samples 0 --at vdd=1.08,1.2,1.32 --out build/drift/vdd

# each block's shortest bench at the corners between the sign-off's, outside CI
# (JOBS=6 make crossings runs six at once; three by default)
CROSSING_BENCHES ?= loop boost_loop shaper_loop startup offsets pulse noise power supply_step powerup

.PHONY: crossings
crossings: logic gds
	tclsh scripts/crossings.tcl $(CROSSING_BENCHES)

# the self-test sequencer through the stock OpenROAD flow, timed at slow and fast
flow:
	tclsh flow/run.tcl

# the model's records at typical: fit, full linearity, count rate, and a burst
# against the transistors (results in build/records/run, recorded in doc/model.rst)
RECORDS := build/records
records: logic gds
	signoff sim $(CONFIG) model --corner tt --samples 0 --out $(RECORDS)/fit
	signoff sim $(CONFIG) burst --corner tt --samples 0 --out $(RECORDS)/burst
	tclsh scripts/model_records.tcl -params $(RECORDS)/fit/spec/model/tt/model.params \
		-burst $(RECORDS)/burst/spec/burst/tt -out $(RECORDS)/run all

# what a user of the channel asks next, at every corner, outside CI (results in build/user):
# dark current carried, supply rejection, scintillator decay time, detector capacitance
USER_BENCHES := leakage psrr decay cdet_gain
user: logic gds
	for bench in $(USER_BENCHES); do \
		signoff sim $(CONFIG) $$bench --samples 0 --out build/user/$$bench || exit 1; \
	done

clean:
	rm -rf build

# each drawn leaf from its netlist, with the kit's PCells (KLayout's Python module)
LEAVES := csa_core bias_ref reset_bias bias_filter shaper disc inject
gds: $(LEAVES:%=build/gds/%.gds)

# merged-finger netlists, with all of Magic's capacitance, of the leaves that only bias;
# the channel benches simulate these in place of one device for each finger
MERGED := bias_ref reset_bias
merged: $(MERGED:%=build/merged/%.spice)

build/merged/%.spice: build/gds/%.gds circuits/%.spice scripts/merge_fingers.tcl
	signoff extract -D $*_netlist= $(CONFIG) $*
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

build/gds/%.gds: layout/%.py layout/sg13_draw.py layout/sg13_parts.py circuits/%.spice
	@mkdir -p build/gds build/pycache
	PYTHONPYCACHEPREFIX=build/pycache $${PYTHON_EXE:-python3} layout/$*.py

# the picture of the layout in doc/layout.rst, from the GDS that gds makes
layout_png: gds
	klayout -zz -r layout/plot.py -rd gds=build/gds/csa_core.gds -rd png=doc/layout.png

# the channel drawn whole: the seven leaves placed from their own GDS and joined by straight
# wires, then each placed leaf compared with its own GDS by XOR
CHANNEL_LEAVES := csa_core bias_ref reset_bias bias_filter shaper disc inject
gds: channel_xor

build/gds/maaqfe_channel.gds: layout/maaqfe_channel.py layout/sg13_draw.py layout/sg13_parts.py \
		circuits/maaqfe_channel.spice $(CHANNEL_LEAVES:%=build/gds/%.gds)
	@mkdir -p build/gds build/pycache
	PYTHONPYCACHEPREFIX=build/pycache $${PYTHON_EXE:-python3} layout/maaqfe_channel.py

.PHONY: channel_xor channel_png
channel_xor: build/gds/maaqfe_channel.gds
	@for leaf in $(CHANNEL_LEAVES); do \
		$${PYTHON_EXE:-python3} layout/xor_check.py build/gds/$$leaf.gds $$leaf $< $$leaf || exit 1; \
	done

# the channel's picture in doc/layout.rst
channel_png: build/gds/maaqfe_channel.gds
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/channel.png -rd width=800
