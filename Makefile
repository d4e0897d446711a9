# welkin-tline build and benches

ROOT      := $(abspath .)
BUILD     := $(ROOT)/build
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNER    ?= tt
PYTHON    ?= python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists layouts extracted block test osc taps model loop hold drift taps-draws loop-whole loop-opposite drift-sweep drift-steps crossings flow pll logic reset signoff plots clean

all: netlists

# unit tests of the measurement code, after a clean build of every leaf and drawn block
test: netlists layouts extracted
	$(PYTHON) -m pytest -q tests

# one bench at one corner, through the sign-off's own corner set-up
osc taps model loop hold drift: netlists layouts extracted
	signoff sim signoff/tline.toml $@ --corner $(CORNER)

# two more mismatch draws of the taps bench at ss_hot, outside CI: 8 samples a seed, summary in the logs
TAPS_SEEDS ?= 5 6

taps-draws: netlists layouts extracted
	for seed in $(TAPS_SEEDS); do \
	  signoff sim signoff/tline.toml taps --corner ss_hot --seed $$seed --out $(BUILD)/taps-draws/seed$$seed \
	    > $(BUILD)/taps-draws-seed$$seed.log 2>&1 || exit 1; \
	done; grep -h "^taps ss_hot" $(BUILD)/taps-draws-seed*.log

# the whole loop on transistors at every corner, outside CI: about 42 to 51 CPU-minutes a corner
loop-whole: netlists layouts extracted
	for corner in tt ss_hot ff_cold; do \
	  TLINE_WHOLE_LOOP=1 signoff sim signoff/tline.toml loop --corner $$corner --out $(BUILD)/loop-whole/$$corner \
	    > $(BUILD)/loop-whole-$$corner.log 2>&1 & \
	done; wait; tail -n 12 $(BUILD)/loop-whole-*.log

# every block's shortest bench at the four crossings, outside CI: two runs at once, summary in build/crossings
crossings: netlists layouts extracted
	$(PYTHON) benches/crossings/run.py --out $(BUILD)/crossings

# the whole loop on transistors at ss_hot from a start error of the other sign, outside CI: about 40 CPU-minutes
loop-opposite: netlists layouts extracted
	@mkdir -p $(BUILD)
	TLINE_WHOLE_LOOP=1 TLINE_NEGATIVE_START=1 signoff sim signoff/tline.toml loop --corner ss_hot \
	  --out $(BUILD)/loop-opposite/ss_hot > $(BUILD)/loop-opposite-ss_hot.log 2>&1; \
	  status=$$?; tail -n 12 $(BUILD)/loop-opposite-ss_hot.log; exit $$status

# the drift bench with both tuning ends of every band run, outside CI; the ends that the step table
# lacks run at both steps, about 24 CPU-minutes a corner from the step runs' costs;
# tests/cases/make_drift_cases.py writes the logic bench's drift cases from its output
drift-sweep: netlists layouts extracted
	for corner in tt ss_hot ff_cold; do \
	  TLINE_DRIFT_SWEEP=1 signoff sim signoff/tline.toml drift --corner $$corner --out $(BUILD)/drift-sweep/$$corner \
	    > $(BUILD)/drift-sweep-$$corner.log 2>&1 || exit 1; \
	done; tail -n 8 $(BUILD)/drift-sweep-*.log

# the drift bench's step factors, outside CI: every key the bench runs at 50 and at 100 steps a cycle,
# about 20 CPU-minutes a corner; rerun after any change to the oscillator, its bias, the gate shifts
# or the bench's keys
drift-steps: netlists layouts extracted
	for corner in tt ss_hot ff_cold; do \
	  TLINE_DRIFT_STEPS=1 signoff sim signoff/tline.toml drift --corner $$corner --out $(BUILD)/drift-steps/$$corner \
	    > $(BUILD)/drift-steps-$$corner.log 2>&1 || exit 1; \
	done; tail -n 4 $(BUILD)/drift-steps-*.log
	$(PYTHON) benches/make_drift_steps.py $(BUILD)/drift-steps/tt $(BUILD)/drift-steps/ss_hot $(BUILD)/drift-steps/ff_cold

# the whole IP on transistors from reset release, outside CI: 2 to 3 CPU-hours at tt
# The logic's SPICE netlist is written from the flow's gate-level netlist, so make flow runs first.
FLOW_NETLIST ?= $(BUILD)/flow/tline_ctrl_final.v
PLL_CYCLES   ?= 20

pll: netlists
	@test -s $(FLOW_NETLIST) || { echo "error: $(FLOW_NETLIST) is missing; make flow writes it"; exit 2; }
	$(PYTHON) benches/pll/logic_spice.py $(FLOW_NETLIST) $(BUILD)/pll/tline_ctrl.sp
	$(PYTHON) benches/pll/run.py --corner $(CORNER) --logic $(BUILD)/pll/tline_ctrl.sp --cycles $(PLL_CYCLES) \
	  --workdir $(BUILD)/run/pll

# logic bench and reset test of tline_ctrl
logic:
	$(PYTHON) benches/logic/run.py cases --workdir $(BUILD)/logic

reset:
	$(PYTHON) benches/reset/run.py --workdir $(BUILD)/reset

# tline_ctrl through the stock OpenROAD flow: leaves the routed and the synthesised netlists in build/flow
flow:
	$(PYTHON) flow/run.py --workdir $(BUILD)/flow

# whole sign-off
signoff: netlists layouts extracted
	signoff run signoff/tline.toml

netlists: $(NETLISTS)

LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/*.tcl))
JOINED  := $(patsubst layout/%.tcl,$(BUILD)/extracted/%.joined.spice,$(wildcard layout/*.tcl))

layouts: $(LAYOUTS)

extracted: $(JOINED)

# the netlist that signoff/tline.toml simulates for a drawn block: Magic's extraction through signoff's
# own extract command, with parallel fingers joined into one device each (layout/join_fingers.py)
$(BUILD)/extracted/%.joined.spice: $(BUILD)/layout/%.gds layout/join_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/join_fingers.py $(BUILD)/extracted/$*.spice $@

# draw one block: the script writes CELL.gds into the folder it runs in
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $(ROOT)/$< < /dev/null
	@test -s $@

# netlist one leaf
# Runs go one at a time with undo kept in memory, because parallel xschem runs can cut a netlist short.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(dir $@) $<
	@test -s $@

# run one block bench at one corner
block: netlists
	@test -n "$(BLOCK)" || { echo "usage: make block BLOCK=name [CORNER=tt]"; exit 2; }
	@mkdir -p $(BUILD)/run/$(BLOCK)/$(CORNER)
	sed -e 's|@BUILD@|$(BUILD)|' -e 's|@ROOT@|$(ROOT)|' benches/spiceinit > $(BUILD)/run/$(BLOCK)/$(CORNER)/.spiceinit
	cp benches/corners/$(CORNER).spice $(BUILD)/run/$(BLOCK)/$(CORNER)/corner.spice
	cd $(BUILD)/run/$(BLOCK)/$(CORNER) && ngspice -b $(ROOT)/benches/blocks/$(BLOCK).sp 2>&1 | tee run.log

clean:
	rm -rf $(BUILD)
