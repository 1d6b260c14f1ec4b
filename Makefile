# ALPCAL build

CELLS := pfd cpump calsw loopfilt vi mult delay_cell replica outbuf divbuf div2 divcount bias
WIRE_FF ?= 0.15
BUILD ?= build
PYTHON ?= python3

XSCHEM_HOME := $(abspath $(BUILD)/home)
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(abspath xschemrc) --tcl 'set undo_type memory'

NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)

.PHONY: all setup cells wire2x wire2x-signoff wire-table build/cells build/wire2x/cells test lock noise-plot tuning-plot duty-plot signoff crossings clean logic logic-sequence logic-synth flow ring-start vco-mismatch vco-mismatch-all
.DELETE_ON_ERROR:

all: cells

cells: $(NETLISTS)

# netlist a leaf, merge its identical parallel devices, then add its wire load
$(BUILD)/cells/%.spice: xschem/%.sch xschem/nfet.sym xschem/pfet.sym xschemrc scripts/collapse.py scripts/wireload.py
	@mkdir -p $(BUILD)/xschem $(BUILD)/cells $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o $(abspath $(BUILD)/xschem) -N $*.spice $<
	@test -s $(BUILD)/xschem/$*.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	$(PYTHON) scripts/collapse.py $(BUILD)/xschem/$*.spice > $(BUILD)/xschem/$*.merged.spice
	$(PYTHON) scripts/wireload.py --ff $(WIRE_FF) $(BUILD)/xschem/$*.merged.spice > $@

# every wire load doubled
wire2x:
	$(MAKE) cells BUILD=build/wire2x WIRE_FF=0.30

# a cells folder by the path that signoff/pll.toml names in its cells variable
build/cells: cells
build/wire2x/cells: wire2x

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

# typical closed-loop lock and its plot
lock: setup cells
	$(PYTHON) benches/loop.py --corner tt --run-dir $(BUILD)/loop/tt
	$(PYTHON) benches/plot_lock.py $(BUILD)/loop/tt/lock.txt doc/plots/lock_tt.png

# phase noise by source at tt, from the model bench run by hand
MODEL_RUN ?= $(BUILD)/model/tt
noise-plot: setup cells
	$(PYTHON) benches/model.py --corner tt --run-dir $(MODEL_RUN) --spectra $(MODEL_RUN)/spectra.txt
	$(PYTHON) benches/plot_noise.py $(MODEL_RUN)/spectra.txt doc/plots/phase_noise.png 4e9

# tuning curves from the vco bench logs of a sign-off run
VCO_RUN ?= $(BUILD)/signoff/pll/spec/vco
tuning-plot: setup
	$(PYTHON) benches/plot_tuning.py doc/plots/tuning.png tt=$(VCO_RUN)/tt/command.log ss=$(VCO_RUN)/ss/command.log ff=$(VCO_RUN)/ff/command.log

# duty over the mismatch seeds from the duty bench logs of a sign-off run
DUTY_RUN ?= $(BUILD)/signoff/pll/spec/duty
duty-plot: setup
	$(PYTHON) benches/plot_duty.py doc/plots/duty.png tt=$(DUTY_RUN)/tt/command.log ss=$(DUTY_RUN)/ss/command.log ff=$(DUTY_RUN)/ff/command.log

# commit and date beside a report, for the wire-load table
STAMP = printf 'commit = %s\ndate = %s\n' "$$(git describe --always --dirty)" "$$(date -u +%Y-%m-%dT%H:%M:%SZ)"

signoff: cells
	signoff run signoff/pll.toml; status=$$?; $(STAMP) > build/signoff/pll/run.txt; exit $$status

# run the whole sign-off on the doubled loads, apart from build/signoff
# A FAIL verdict (exit 1) is a result here, since rows may miss at 0.30 fF, but an error (exit 2) stops the target.
WIRE2X_RUN := build/wire2x/signoff/pll
WIRE2X_FLAGS ?=
wire2x-signoff: wire2x
	{ PYTHONUNBUFFERED=1 signoff run signoff/pll.toml -D cells=build/wire2x/cells --out $(WIRE2X_RUN) $(WIRE2X_FLAGS); echo $$? > build/wire2x/signoff.status; } \
		| tee build/wire2x/signoff.log
	$(STAMP) > $(WIRE2X_RUN)/run.txt
	@test "$$(cat build/wire2x/signoff.status)" -le 1

# tabulate every row's margin at 0.15 and 0.30 fF from the two sign-off runs
wire-table:
	$(PYTHON) scripts/wire_table.py build/signoff/pll $(WIRE2X_RUN) --out doc/wire_load.md

# block benches at the crossings of the ranges, outside CI, two at a time
CROSSINGS_OUT ?= $(BUILD)/signoff/crossings
crossings: setup cells
	$(PYTHON) scripts/crossings_config.py --check
	signoff run benches/crossings.toml -j 2 --out $(CROSSINGS_OUT); \
	status=$$?; \
	$(PYTHON) scripts/crossings_table.py $(CROSSINGS_OUT) doc/crossings.md || exit 1; \
	exit $$status

# ring start margin over the mismatch seeds at one corner, outside CI
CORNER ?= tt
ring-start: setup cells
	$(PYTHON) benches/ring_start.py --corner $(CORNER) --run-dir $(BUILD)/ring_start/$(CORNER)

# VCO range and gain over the mismatch seeds at one corner, outside CI
VCO_MISMATCH_RUN ?= $(BUILD)/vco_mismatch
vco-mismatch: setup cells
	@mkdir -p $(VCO_MISMATCH_RUN)
	{ PYTHONUNBUFFERED=1 $(PYTHON) benches/vco_mismatch.py --corner $(CORNER) --run-dir $(VCO_MISMATCH_RUN)/$(CORNER) 2>&1; \
		echo $$? > $(VCO_MISMATCH_RUN)/$(CORNER).status; } | tee $(VCO_MISMATCH_RUN)/$(CORNER).log
	@test "$$(cat $(VCO_MISMATCH_RUN)/$(CORNER).status)" -eq 0

# every corner, then the results page
vco-mismatch-all:
	for corner in tt ss ff; do $(MAKE) vco-mismatch CORNER=$$corner || exit 1; done
	$(PYTHON) scripts/vco_mismatch_table.py $(VCO_MISMATCH_RUN)/tt.log $(VCO_MISMATCH_RUN)/ss.log $(VCO_MISMATCH_RUN)/ff.log \
		--out doc/vco_mismatch.md

# whole logic bench, co-simulation included
logic: setup
	$(PYTHON) benches/logic.py --run-dir $(BUILD)/logic/run

# controller sequences on a behavioural loop in Icarus
logic-sequence:
	@mkdir -p $(BUILD)/logic
	iverilog -g2012 -I benches/logic -o $(BUILD)/logic/sequence.vvp benches/logic/timescale.sv rtl/*.sv benches/logic/sequence_tb.sv
	vvp -n $(BUILD)/logic/sequence.vvp > $(BUILD)/logic/sequence.log
	@grep -E "^sequence (checks|failed)" $(BUILD)/logic/sequence.log
	@grep -q "^sequence failed = 0$$" $(BUILD)/logic/sequence.log

# controller read and synthesised by yosys, with no latch
logic-synth:
	@mkdir -p $(BUILD)/logic
	yosys -q -l $(BUILD)/logic/synth.log -p "read_slang rtl/*.sv; synth -top pll_ctrl; check -assert; select -assert-none t:*latch*"

# the controller through the OpenROAD flow, outside sign-off
flow:
	$(PYTHON) benches/flow.py --run-dir $(BUILD)/flow/run

clean:
	rm -rf build
