PYTHON ?= python3
CELLS := rx_term ctle_stage la_stage offset_loop cml_latch clk_buf pi_slice cml2cmos demux4 clkdiv4 bias decap
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LANE_RUN := build/signoff/forcml.sim.prbs_tt/spec/prbs_tt/tt

export PDK := ihp-sg13g2

SETUP := build/setup.done

.PHONY: all setup netlist channel stimulus build lane check test signoff pending logic model-cases crossed channel-plot code-sweep clean

all: build

# SET-UP
# Python packages of the project, cocotb among them; the stamp is renewed when the pins change.
setup: $(SETUP)

$(SETUP): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p build
	@touch $@

# LEAF CELLS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/netlist.tcl
	tclsh xschem/netlist.tcl $*

# CHANNELS AND STIMULUS
channel: build/channel/long.spice build/channel/short.spice

build/channel/long.spice build/channel/short.spice &: channel/gen_channel.py $(SETUP)
	@mkdir -p build/channel
	$(PYTHON) channel/gen_channel.py build/channel

channel-plot: channel/gen_channel.py $(SETUP)
	@mkdir -p build/channel
	$(PYTHON) channel/gen_channel.py build/channel --plot doc/channel_loss.png

stimulus: build/bench/prbs_tx.spice

build/bench/prbs_tx.spice: bench/prbs.py $(SETUP)
	@mkdir -p build/bench
	$(PYTHON) bench/prbs.py $@

build: setup netlist channel stimulus

# LANE AT TYPICAL
lane: build
	signoff sim signoff/forcml.toml prbs_tt --corner tt
	$(PYTHON) bench/prbs_post.py $(LANE_RUN) --plot doc/eye_prbs_tt.png --label "prbs_tt, tt, schematic, code 12"

# TESTS AND SIGN-OFF
check: build test signoff pending

test: $(SETUP)
	$(PYTHON) -m pytest -q tests verif/test_reference.py

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# MODEL PARAMETERS OF THE LOGIC BENCH
# The block runs at tt, alone, and the parameters fitted from them into tests/cases/model_tt.json.
model-cases: build
	signoff sim bench/blocks.toml blocks --corner tt --out build/blocks_run
	rm -rf build/blocks_tt
	cp -r build/blocks_run/spec/blocks/tt/blocks build/blocks_tt
	$(PYTHON) -m model params build/blocks_tt tests/cases/model_tt.json --generator "make model-cases"

# LOGIC
logic: $(SETUP)
	$(PYTHON) verif/run.py cases

# CROSSED CORNERS
# Every block bench once at the crossings of bench/crossed.toml, outside CI, into doc/crossed_corners.md.
crossed: build
	tclsh bench/crossed.tcl

# INTERPOLATOR CODE
# A coarse transistor sweep of the lane over one UI of codes (32 codes, every fourth).
code-sweep: build
	signoff sim signoff/forcml.toml prbs_tt --corner tt --at code=0,4,8,12,16,20,24,28 --out build/code_sweep
