# rampart-lna build
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3
CELLS := lna_core lna_ladder lna_follower lna_bias
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists check test signoff fingers rc-record crossings model-records clean layout layout-png extraction datasheet

# run the main benches at typical and show signoff's tables
# A missed row makes signoff sim exit 1, so both benches run before the status is returned.
all: netlists extraction
	@status=0; \
	for bench in tran ac; do \
	  signoff sim signoff/rampart.toml $$bench --corner tt || status=1; \
	  cat build/signoff/rampart.sim.$$bench/spec/table.md || status=1; \
	done; \
	if [ $$status -ne 0 ]; then echo "a row was missed or a run failed; open rows are in signoff/pending"; fi; \
	exit $$status

netlists: $(NETLISTS)

# draw lna_core in Magic and add the resistor layers that Magic leaves out
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_GDS := build/layout/lna_core.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/lna_core.tcl layout/resistor_layers.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl </dev/null
	$(PYTHON_EXE) layout/resistor_layers.py build/layout/lna_core_magic.gds $@

# extraction of the drawn core with each transistor's fingers merged
EXTRACTED := build/extracted/lna_core_merged.spice

extraction: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT_GDS) build/lna_core.spice layout/merge_fingers.py
	signoff extract signoff/lna_core.toml lna_core
	$(PYTHON) layout/merge_fingers.py build/extracted/lna_core.spice $@

# picture of the layout for the documents
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/png.py $(LAYOUT_GDS) doc/lna_core_layout.png

# netlist each leaf schematic as a subcircuit
build/%.spice: xschem/%.sch | build/.xschem
	HOME=$(CURDIR)/build $(XSCHEM) -o build $<
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

build/.xschem:
	mkdir -p $@

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists extraction
	@echo "open items (signoff/pending)"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test fingers signoff

# hold the merged extraction to Magic's own at tt and ss_hot
fingers: netlists extraction
	$(PYTHON) -m rampart.fingers

# record what wire resistance costs the drawn core, outside CI
rc-record: netlists extraction
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m rampart.rc_record

# run the block benches, loops and start-up once at every crossing, outside CI
CROSSINGS := ss_bcs_cold ss_bcs_hot ff_wcs_hot ff_bcs_hot tt_high_hot
CROSSING_BENCHES := core ladder follower bias loops startup
crossings: netlists extraction
	@mkdir -p build
	@status=0; \
	for corner in $(CROSSINGS); do \
	  signoff sim signoff/rampart_crossings.toml $(CROSSING_BENCHES) --corner $$corner || status=1; \
	done > build/crossings.log 2>&1; \
	cat build/crossings.log; \
	$(PYTHON) -m rampart.record build/crossings.log doc/crossings.md "Block benches at the crossings" "$(CROSSING_BENCHES)" "$(CROSSINGS)" || exit 1; \
	exit $$status

# fit the model at the four corners and five crossings and record it, outside CI
MODEL_CORNERS := tt ss_cold ss_hot ff_cold
model-records: netlists extraction
	@status=0; \
	for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/rampart.toml model --corner $$corner --out build/signoff/model_$$corner || status=1; \
	done; \
	for corner in $(CROSSINGS); do \
	  signoff sim signoff/rampart_crossings.toml model --corner $$corner --out build/signoff/model_$$corner || status=1; \
	done; \
	$(PYTHON) -m rampart.model_record doc/model_records.md \
	  $(foreach corner,$(MODEL_CORNERS) $(CROSSINGS),$(corner)=build/signoff/model_$(corner)/spec/model/$(corner)) || exit 1; \
	exit $$status

# write doc/datasheet.md and its plots from the runs that make signoff left in build/signoff
datasheet:
	$(PYTHON) -m rampart.datasheet build/signoff

clean:
	rm -rf build
