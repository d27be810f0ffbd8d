PYTHON ?= python3
CELLS := rx_term ctle_stage la_stage offset_loop cml_latch clk_buf pi_slice cml2cmos demux4 clkdiv4 bias decap vreg_clk
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LANE_RUN := build/lane/spec/prbs_tt/tt
LAYOUTS := clk_buf pi_slice vreg_clk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

export PDK := ihp-sg13g2

SETUP := build/setup.done

# CPU ACCOUNT
# GNU time writes the user and system seconds of one tool run into build/cpu, and make check
# adds sh's times of each whole stage, so bench/cpu_account.tcl can give the run's CPU by bench.
CPU := build/cpu
TIMED = /usr/bin/time -f "%U %S" -o $(CURDIR)/$(CPU)/$(1).txt

.PHONY: all layout layout-png setup netlist channel stimulus build lane lane-short lane-quiet lane-sign energy datasheet flow flow-png check test signoff pending logic model-cases crossed channel-plot code-sweep jtol-sweep loop-study shaper-sweep clean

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

# DRAWN CELLS
# Each script draws its cell into build/layout and saves the .mag last, so a script that stops
# early leaves no layout behind. Magic reads the script from its command line and stdin is
# closed, so an error cannot leave it waiting at a prompt. layout/vias.py then checks that the
# GDS holds a cut in every via area, which signoff's LVS, working from the .mag, does not see,
# and layout/latchup.py that every part of the N+ diffusion lies within the 20 um of the kit's
# rule LU.b from a substrate tie, which the kit's deck judges only by whole polygons.
layout: $(LAYOUTS:%=build/layout/%.mag) $(LAYOUTS:%=build/layout/%_merged.spice)

build/layout/%.mag: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout $(CPU)
	@rm -f $@
	cd build/layout && $(call TIMED,magic_$*) magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null
	@test -f $@ || { echo "layout: $* was not saved" >&2; exit 1; }
	$${PYTHON_EXE:?needs a Python with the klayout module} layout/vias.py $@ build/layout/$*.gds || { rm -f $@; exit 1; }
	$${PYTHON_EXE} layout/latchup.py build/layout/$*.gds || { rm -f $@; exit 1; }

# The simulated netlist: signoff's extraction (capacitance only, schematic net names), with the
# parallel fingers of every transistor merged so that the lane keeps its device count.
build/layout/%_merged.spice: build/layout/%.mag build/netlist/%.spice layout/parallel.py layout/extract.toml
	@mkdir -p $(CPU)
	$(call TIMED,extract_$*) signoff extract layout/extract.toml $*
	$(PYTHON) layout/parallel.py build/extracted/$*.spice $@

# Pictures of the drawn cells for doc/, through the klayout module of $PYTHON_EXE.
layout-png: layout
	$${PYTHON_EXE:?needs a Python with the klayout module} layout/plot.py $(LAYOUTS) doc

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

build: setup netlist layout channel stimulus

# LANE AT TYPICAL
# The fixed-code lane of bench/prbs_tt.toml, outside CI, which reads tt from the lane bench.
lane: build
	signoff sim bench/prbs_tt.toml prbs_tt --corner tt --out build/lane
	$(PYTHON) bench/prbs_post.py $(LANE_RUN) --plot doc/eye_prbs_tt.png --label "prbs_tt, tt, schematic, code 12"

# LOGIC FLOW
# rx_logic through the OpenROAD flow scripts (ihp-sg13g2, slow and fast Liberty corners) into
# build/flow. The flow bench of signoff/forcml.toml runs it and reads its reports.
flow: build/flow/flow.done

build/flow/flow.done: flow/config.mk flow/rx_logic.sdc flow/tracks.tcl flow/fastroute.tcl flow/post_cts.tcl flow/corners.tcl flow/run.sh flow/word_enable.py $(wildcard rtl/*.sv)
	@rm -f $@
	flow/run.sh
	@touch $@

# Picture of the routed block for doc/, through the klayout module of $PYTHON_EXE.
flow-png: flow
	$${PYTHON_EXE:?needs a Python with the klayout module} flow/plot.py doc/flow_rx_logic.png

# SHORT CHANNEL AT SS AND FF
# CI runs the short channel on transistors at tt only; the datasheet records these two runs.
lane-short: build
	@status=0; for corner in ss ff; do \
	    signoff sim bench/short.toml lane_short --corner $$corner --out build/lane_short_$$corner || status=1; \
	done; exit $$status

# LANE ACROSS A QUADRANT BOUNDARY
# The long-channel lane at every corner with the code walked back and forth across the quadrant
# boundary nearest the trained code, as fast as rx_logic walks it, outside CI.
lane-sign: build
	@status=0; for corner in tt ss ff; do \
	    signoff sim bench/sign.toml lane_sign --corner $$corner --out build/lane_sign_$$corner || status=1; \
	done; exit $$status

# LANE WITHOUT THE AGGRESSOR
# The prbs_tt lane with the supply aggressor off, for the datasheet's supply sensitivity.
lane-quiet: build
	signoff sim bench/prbs_tt.toml prbs_tt --corner tt --at aggressor=0 --out build/lane_quiet

# ENERGY BY BLOCK
# The prbs_tt lane at tt for 28 ns with every block on its own 0 V supply source, written by
# bench/energy.tcl from spice/ and run in one ngspice thread. make datasheet reads build/energy.
energy: build
	rm -rf build/energy
	mkdir -p build/energy
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/energy/.spiceinit
	echo "set num_threads=1" >> build/energy/.spiceinit
	tclsh bench/energy.tcl build/energy/energy.sp
	cd build/energy && ngspice -b energy.sp > energy.log 2>&1
	@test -s build/energy/energy_wave.txt || { echo "energy: no energy_wave.txt, see build/energy/energy.log" >&2; exit 1; }

# DATASHEET
# Tables and plots of doc/datasheet.rst from the build folder of the last make check, with the
# runs of make lane-quiet, make energy, make lane-short and make lane-sign where they exist.
RUN_LABEL ?= make check at commit $(shell git rev-parse --short HEAD)
QUIET_RUN := $(patsubst %/post.log,%,$(firstword $(wildcard build/lane_quiet/spec/prbs_tt/tt*/post.log)))
SHORT_RUNS := $(patsubst %/command.log,%,$(wildcard build/lane_short_ss/spec/lane_short/ss/command.log build/lane_short_ff/spec/lane_short/ff/command.log))
SIGN_RUNS := $(patsubst %/command.log,%,$(wildcard build/lane_sign_tt/spec/lane_sign/tt/command.log build/lane_sign_ss/spec/lane_sign/ss/command.log build/lane_sign_ff/spec/lane_sign/ff/command.log))

datasheet: $(SETUP)
	$(PYTHON) doc/datasheet.py build --run-label "$(RUN_LABEL)" \
		$(if $(QUIET_RUN),--quiet $(QUIET_RUN)) \
		$(if $(wildcard build/energy/energy_wave.txt),--energy build/energy) \
		$(if $(SHORT_RUNS),--short-corners $(SHORT_RUNS)) \
		$(if $(SIGN_RUNS),--sign-corners $(SIGN_RUNS))

# TESTS AND SIGN-OFF
# The logic flow needs only rtl/ and flow/, so check starts it at once in the background and the
# flow bench waits on the same lock before it reads the reports. Once the build is done, the unit
# tests run beside the sign-off, each into its own log, which is printed when it has ended. The
# shell waits for the flow at the end, so its CPU time counts with the rest.
check: $(SETUP)
	@rm -rf $(CPU)
	@mkdir -p $(CPU)
	(flock build/flow.lock $(MAKE) -s flow > build/flow_background.log 2>&1; status=$$?; times > $(CPU)/flow.txt; exit $$status) & \
	status=1; \
	if ($(MAKE) build; status=$$?; times > $(CPU)/build.txt; exit $$status); then \
	    ($(MAKE) test > build/test.log 2>&1; status=$$?; times > $(CPU)/test.txt; exit $$status) & tests=$$!; \
	    $(MAKE) signoff; status=$$?; \
	    wait $$tests || status=1; \
	    cat build/test.log; \
	    $(MAKE) -s pending; \
	fi; \
	wait; \
	tclsh bench/cpu_account.tcl build || status=1; \
	exit $$status

test: $(SETUP)
	$(PYTHON) -m pytest -q tests verif/test_reference.py

# Every configuration at once, each into build/NAME.signoff.log, printed in turn at the end.
signoff:
	@mkdir -p build $(CPU)
	@runs=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    (signoff run $$config > build/$$name.signoff.log 2>&1; status=$$?; times > $(CPU)/signoff_$$name.txt; exit $$status) & runs="$$runs $$!"; \
	done; \
	status=0; for run in $$runs; do wait $$run || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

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
	signoff sim bench/prbs_tt.toml prbs_tt --corner tt --at code=0,4,8,12,16,20,24,28 --out build/code_sweep

# JITTER TOLERANCE OVER FREQUENCY
# The block runs and the fitted model of each corner, then rx_logic's jitter tolerance on that
# model at seven frequencies, outside CI, into doc/jtol.png and build/jtol/jtol_table.md.
JTOL_CORNERS ?= tt ss ff
JTOL_HZ := 1e5,3e5,1e6,2e6,5e6,1e7,2e7

jtol-sweep: build
	@mkdir -p build/jtol
	@for corner in $(JTOL_CORNERS); do \
	    rm -rf build/jtol/blocks_$$corner; \
	    signoff sim bench/blocks.toml blocks --corner $$corner --out build/jtol/blocks_$$corner || exit 1; \
	    $(PYTHON) -m model params build/jtol/blocks_$$corner/spec/blocks/$$corner/blocks build/jtol/model_$$corner.json \
	        --generator "make jtol-sweep" || exit 1; \
	    $(PYTHON) verif/run.py jtol --params build/jtol/model_$$corner.json --hz $(JTOL_HZ) \
	        --out build/jtol/jtol_$$corner.json || exit 1; \
	done
	$(PYTHON) -m model.sweep build/jtol doc/jtol.png --corners $(shell echo $(JTOL_CORNERS) | tr ' ' ,)

# SHAPER LOAD
# bench pi at tt with the cmim across the four shaper outputs at 80, 100 and 120 %, outside CI,
# into doc/shaper_load.md. A failed run still gets its line in the table, and the target fails.
SHAPER_LOADS := 0.8 1 1.2

shaper-sweep: build
	signoff sim signoff/forcml.toml pi --corner tt --samples 0 -j 2 --at shaper_load=$(shell echo $(SHAPER_LOADS) | tr ' ' ,) \
	    --out build/shaper_sweep; status=$$?; \
	tclsh bench/shaper_table.tcl build/shaper_sweep doc/shaper_load.md $(SHAPER_LOADS) && exit $$status

# CDR LOOP STUDY
# The loop of rx_logic in Python around the model at tt for each proportional path, weight and
# latency that doc/logic.md compares, four at a time, outside CI, into build/loop_study.jsonl.
# The timing budget needs the measured items of a fresh fit, so the study reads the tt model of
# make jtol-sweep.
LOOP_STUDY := "sign 4096 2" "sign 6144 2" "sign 8192 2" "sign 8192 3" "count 1024 2" "count 1280 2" "count 1280 3" "count 1536 2"
LOOP_PARAMS ?= build/jtol/model_tt.json

loop-study: $(SETUP)
	@test -f $(LOOP_PARAMS) || { echo "loop-study: $(LOOP_PARAMS) is missing; run make jtol-sweep first" >&2; exit 1; }
	@printf '%s\n' $(LOOP_STUDY) | xargs -P 4 -L 1 sh -c \
	    '$(PYTHON) verif/loop_study.py --params $(LOOP_PARAMS) --proportional $$0 --weight $$1 --latency $$2' > build/loop_study.jsonl
	@cat build/loop_study.jsonl
