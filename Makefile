# Gimslope build and checks

SIGNOFF ?= signoff
CONFIG := signoff/gimslope.toml
IVERILOG ?= iverilog
PDK_ROOT ?= /opt/pdk
IMAGE := build/logic/gimslope_seq.vvp
CORNERS := typical slow fast
CONVERTER_BENCHES := convert supply
BLOCK_BENCHES := integrator_loop core_loop startup core_spike
MISMATCH_SAMPLES := 10
B ?= core_loop
C ?= typical

.PHONY: all rtl typ bench corners crossed core model logic datasheet check tests smoke pending clean

all: rtl

# sequencer image for the ngspice co-simulation
rtl: $(IMAGE)

$(IMAGE): rtl/gimslope_seq.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# whole converter at the typical corner, -40, 27 and 125 C
typ: rtl
	$(SIGNOFF) sim $(CONFIG) convert --corner typical

# one bench at one corner, for example make bench B=startup C=slow
bench: rtl
	$(SIGNOFF) sim $(CONFIG) $(B) --corner $(C)

# every transistor bench at every corner, then the mismatch run of the core
# and steering; results stay in build/corners
corners: rtl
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
crossed: rtl
	tclsh scripts/crossed_corners.tcl

core:
	@echo "make core: the layout of the bipolar core is not built yet (see signoff/pending)"; exit 1

model:
	@echo "make model: the real-number model is not built yet (see signoff/pending)"; exit 1

logic:
	@echo "make logic: the sequencer's self-checking bench and its flow are not built yet (see signoff/pending)"; exit 1

datasheet:
	@echo "make datasheet: the datasheet is not built yet (see signoff/pending)"; exit 1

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

# the project's test command
check: rtl tests smoke pending
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
