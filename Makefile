# Gimslope build and checks

SIGNOFF ?= signoff
CONFIG := signoff/gimslope.toml
CORE_CONFIG := signoff/core.toml
IVERILOG ?= iverilog
PDK_ROOT ?= /opt/pdk
IMAGE := build/logic/gimslope_seq.vvp
LAYOUT := build/layout/core_bjt.gds
EXTRACTED := build/layout/core_bjt.spice
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORNERS := typical slow fast
CONVERTER_BENCHES := convert
BLOCK_BENCHES := integrator_loop core_loop startup core_spike noise
MISMATCH_SAMPLES := 10
B ?= core_loop
C ?= typical

.PHONY: all rtl layout typ bench corners crossed core model flow logic logic-bench datasheet check tests smoke pending clean

all: rtl layout

# sequencer image for the ngspice co-simulation
rtl: $(IMAGE)

$(IMAGE): rtl/gimslope_seq.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# GDS of the drawn core: Magic draws it, KLayout adds the EXTBlock that Magic leaves out.
# The netlist that the benches simulate is signoff's extraction with selft=0 on every
# npn13G2, as in the schematic: with self-heating on, the core loop's operating point
# failed at the slow and fast corners.
layout: $(LAYOUT) $(EXTRACTED)

$(LAYOUT): layout/core_bjt.tcl layout/add_extblock.py
	@mkdir -p $(dir $@)
	@rm -f $@
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/core_bjt.tcl \
	  < /dev/null > build/layout/magic.log 2>&1 && test -s $@ || \
	  { tail -20 build/layout/magic.log; echo "make layout: Magic wrote no $@"; exit 1; }
	klayout -b -r layout/add_extblock.py -rd gds=$@

$(EXTRACTED): $(LAYOUT) cells/core_bjt.spice
	$(SIGNOFF) extract -D extracted= $(CORE_CONFIG) core_bjt --out build/layout/extract --to build/layout/magic
	sed -E -e '1a * selft=0 added on every npn13g2 by make, as in cells/core_bjt.spice' \
	  -e '/^X[^ ]* .* npn13g2( |$$)/s/$$/ selft=0/' build/layout/magic/core_bjt.spice > $@
	@if grep -iE '^X.* npn13g2( |$$)' $@ | grep -v ' selft=0$$'; then \
	  rm -f $@; echo "make layout: an npn13g2 without selft=0"; exit 1; fi

# whole converter at the typical corner, -40, 27 and 125 C
typ: rtl layout
	$(SIGNOFF) sim $(CONFIG) convert --corner typical

# one bench at one corner, for example make bench B=startup C=slow
bench: rtl layout
	$(SIGNOFF) sim $(CONFIG) $(B) --corner $(C)

# every transistor bench at every corner, then the mismatch run of the core
# and steering; results stay in build/corners
corners: rtl layout
	@mkdir -p build/corners
	@status=0; \
	for corner in $(CORNERS); do \
	  for bench in $(CONVERTER_BENCHES) $(BLOCK_BENCHES); do \
	    echo "== $$bench at $$corner"; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner \
	      > build/corners/$$bench.$$corner.log 2>&1 || status=1; \
	    grep -E '^(row|$$bench )' build/corners/$$bench.$$corner.log || status=1; \
	  done; \
	done; \
	echo "== mismatch, $(MISMATCH_SAMPLES) fixed-seed samples at typical"; \
	$(SIGNOFF) sim $(CONFIG) mismatch --corner typical --samples $(MISMATCH_SAMPLES) \
	  > build/corners/mismatch.typical.log 2>&1 || status=1; \
	grep -E '^(row|mismatch )' build/corners/mismatch.typical.log || status=1; \
	exit $$status

# each block's shortest bench at crossings of process, supply, temperature
# and passives that the locked corners leave out; not part of CI
crossed: rtl layout
	tclsh scripts/crossed_corners.tcl

# the drawn core alone: its picture for the docs, then DRC, LVS, extraction and the core
# loop on the extracted core
core: layout doc/core_bjt_layout.png
	$(SIGNOFF) run $(CORE_CONFIG)

doc/core_bjt_layout.png: $(LAYOUT) layout/plot_layout.py
	klayout -b -r layout/plot_layout.py -rd gds=$(LAYOUT) -rd png=$@

# the model bench at each corner, then its mismatch samples; each run's table
# of codes and errors is copied to build/model
model: rtl layout
	@mkdir -p build/model
	@status=0; \
	for corner in $(CORNERS); do \
	  echo "== model at $$corner"; \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner > build/model/model.$$corner.log 2>&1 || status=1; \
	  grep -E '^row' build/model/model.$$corner.log || status=1; \
	  cp build/signoff/gimslope.sim.model/spec/model/$$corner/model.csv build/model/$$corner.csv || status=1; \
	done; \
	echo "== model, $(MISMATCH_SAMPLES) fixed-seed samples at typical"; \
	$(SIGNOFF) sim $(CONFIG) model --corner typical --samples $(MISMATCH_SAMPLES) \
	  > build/model/model.samples.log 2>&1 || status=1; \
	grep -E '^row' build/model/model.samples.log || status=1; \
	for table in build/signoff/gimslope.sim.model/spec/model/*/model.csv; do \
	  cp $$table build/model/$$(basename $$(dirname $$table)).csv || status=1; \
	done; \
	exit $$status

# the sequencer's self-checking bench around the model and its reset test, in Icarus
logic-bench:
	SIGNOFF_DIR=build/logic_bench IVERILOG=$(IVERILOG) bash scripts/logic_bench.sh

# sequencer through the kit's stock OpenROAD flow at the slow and fast corners;
# every output stays in build/flow
flow:
	SIGNOFF_DIR= bash scripts/flow.sh

# the sequencer's self-checking bench and reset test, then the stock OpenROAD flow
logic: logic-bench flow

# doc/datasheet.rst and its plots from the last make check (signoff run of the
# converter); RUN names that run in the datasheet
SPEC ?= build/signoff/gimslope/spec
RUN ?= make check in this work tree
datasheet:
	@command -v gnuplot >/dev/null || { apt-get update -q && apt-get install -y -q gnuplot-nox; }
	tclsh scripts/datasheet.tcl $(SPEC) "$(RUN)"

tests:
	tclsh tests/all.tcl

# sequencer through d_cosim with a stand-in integrator; ngspice lowercases
# the image path, so the run folder holds a link named $root
smoke: rtl
	@rm -rf build/smoke && mkdir -p build/smoke
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/smoke/
	@ln -sfn ../.. 'build/smoke/$$root'
	cd build/smoke && PDK=ihp-sg13g2 ngspice -b ../../tests/cases/seq_smoke.sp > smoke.log 2>&1
	@grep -E '^(first_code|second_code|failures) ' build/smoke/smoke.log
	@grep -Eq '^failures += 0(\.0+)?(e\+?0+)?$$' build/smoke/smoke.log || \
	  { echo "sequencer smoke test failed, see build/smoke/smoke.log"; exit 1; }

pending:
	@echo "== signoff/pending: unmet figures and parts not built yet"
	@cat signoff/pending

# the project's test command: both configurations run, and either one failing fails it
check: rtl layout tests smoke pending
	@status=0; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

clean:
	rm -rf build
