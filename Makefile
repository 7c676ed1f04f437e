export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
RTL := $(wildcard rtl/*.sv)
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

all: netlists logic hbt_probes layout

netlists: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the rule checks the file
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "no subckt $* in $@"; exit 1; }

# drawn blocks
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/gds/input_pair.gds build/gds/trim_array.gds

layout: $(LAYOUTS)

# Magic exits 0 after an error in its script, so the rule checks the log
build/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1
	@! grep -q '^Error' build/gds/$*.log || { grep '^Error' build/gds/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/gds/$*.log; echo "no $@"; exit 1; }

# the project's own measure of LU.b and the wide-metal spacing rules
rules: $(LAYOUTS)
	tclsh scripts/layout_rules.tcl $(LAYOUTS)

# calibration logic for ngspice d_cosim (ivlng)
logic: build/logic/laktrim_cal.vvp

build/logic/laktrim_cal.vvp: $(RTL)
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $(RTL)

# the drawn blocks as the macro's runs simulate them, extracted by signoff
DRAWN := $(basename $(notdir $(LAYOUTS)))
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

# every HBT of the macro, for the VCE probes of the system and overload
# benches, named as in the netlists that those runs simulate
TOP_SPICE := cells/laktrim.spice cells/laktrim_core.spice cells/laktrim_logic.spice
SIMULATED := $(TOP_SPICE) $(filter-out $(DRAWN:%=build/netlist/%.spice),$(NETLISTS)) $(EXTRACTED)

hbt_probes: build/bench/hbt_pairs.txt build/bench/core_hbt_pairs.txt \
  build/bench/imbalance_plus.inc build/bench/imbalance_minus.inc

build/bench/hbt_pairs.txt: scripts/hbt_nodes.tcl $(SIMULATED)
	@mkdir -p build/bench
	tclsh scripts/hbt_nodes.tcl -top laktrim -prefix xdut -pairs $@ \
	  -save build/bench/hbt_save.inc $(SIMULATED)

# the same for the core alone, as the benches on trim_setup.inc instance it
build/bench/core_hbt_pairs.txt: scripts/hbt_nodes.tcl $(SIMULATED)
	@mkdir -p build/bench
	tclsh scripts/hbt_nodes.tcl -top laktrim_core -prefix xdut -pairs $@ \
	  -save build/bench/core_hbt_save.inc $(SIMULATED)

# eight pair units of one side at twice the area, for the span-end drift
# benches: about +6 mV (Q2 larger) and -6 mV (Q1 larger) at 27 C
build/bench/imbalance_plus.inc: scripts/imbalance.tcl build/bench/core_hbt_pairs.txt
	tclsh scripts/imbalance.tcl build/bench/core_hbt_pairs.txt xdut.c2 8 $@

build/bench/imbalance_minus.inc: scripts/imbalance.tcl build/bench/core_hbt_pairs.txt
	tclsh scripts/imbalance.tcl build/bench/core_hbt_pairs.txt xdut.c1 8 $@

# block benches run outside signoff, so $ROOT is put in here
blocks: $(BLOCK_BENCHES:%=build/blocks/%.log)

build/blocks/%.log: benches/blocks/%.sp all
	@mkdir -p build/blocks/$*
	cp benches/blocks/spiceinit build/blocks/$*/.spiceinit
	sed 's|\$$ROOT|$(CURDIR)|g' $< > build/blocks/$*/run.sp
	cd build/blocks/$* && ngspice -b run.sp > ../$*.log 2>&1 || { tail -20 ../$*.log; exit 1; }
	@! grep -qiE '^error|fatal|timestep too small' $@ || { grep -iE '^error|fatal|timestep too small' $@; exit 1; }
	@grep -E '^[a-z_0-9]+ = [-+0-9.eE]+$$' $@ || true

# the main job: whole-circuit calibration at typical, no mismatch
system: all
	signoff sim signoff/laktrim.toml system --corner tt --samples 0

# the stock OpenROAD flow on the calibration logic, in build/flow
flow:
	tclsh scripts/flow.tcl

.PHONY: flow

# the logic bench around the model and the reset test, in build/logic_bench
logic_bench:
	tclsh scripts/logic_bench.tcl
	tclsh scripts/reset_test.tcl

.PHONY: logic_bench

# long records on the real-number model at each corner's parameters,
# outside CI: calibration of drawn offsets and the transfer at every code
MODEL_DRAWS ?= 2000
model_records: all
	tclsh scripts/model_records.tcl build/model/records doc/records $(MODEL_DRAWS)

.PHONY: model_records

# the crossings of the operating ranges and long mismatch runs, outside CI;
# the report is committed
crossings: all
	tclsh scripts/crossings.tcl build/crossings doc/crossings.rst

test:
	tclsh tests/run.tcl

# the project's tests, then sign-off on every configuration; only the
# verdict SIGNOFF PASS is a sign-off, OPEN means all that failed is pending
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all test rules
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

.PHONY: all netlists logic hbt_probes layout rules blocks system test check clean crossings

# results table of README and datasheet, and the datasheet's curves, from
# one whole sign-off run: make datasheet RUN_NAME="commit abc1234"
RUN_FOLDER ?= build/signoff/laktrim
datasheet:
	@test -n "$(RUN_NAME)" || { echo "set RUN_NAME"; exit 1; }
	tclsh scripts/results_table.tcl $(RUN_FOLDER) "$(RUN_NAME)" \
	  signoff/laktrim.limits.toml signoff/laktrim.toml > build/results.md
	tclsh scripts/results_table.tcl -rst $(RUN_FOLDER) "$(RUN_NAME)" \
	  signoff/laktrim.limits.toml signoff/laktrim.toml > build/results.rst
	tclsh scripts/splice.tcl README.md '<!-- results begin -->' '<!-- results end -->' < build/results.md
	tclsh scripts/splice.tcl doc/datasheet.rst '.. results begin' '.. results end' < build/results.rst
	tclsh scripts/model_table.tcl $(RUN_FOLDER) "$(RUN_NAME)" > build/model_table.rst
	tclsh scripts/splice.tcl doc/datasheet.rst '.. model begin' '.. model end' < build/model_table.rst
	tclsh scripts/datasheet_plots.tcl $(RUN_FOLDER) doc "$(RUN_NAME)"
.PHONY: datasheet
