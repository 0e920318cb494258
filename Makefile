# SQUEF build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/squef.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/squef_seq.vvp build/cosim/squef_seq_pgm20.vvp
RTL := rtl/squef_seq.sv rtl/squef_seq_cosim.sv

.PHONY: all cosim layout wide-space merged layout-picture test unit rtl-test signoff pending crossings clean

# Main job: program, verify and read one row at the typical corner, then say what happened
all: cosim layout merged
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --out build/main
	$(PYTHON) scripts/squef_report.py build/main

cosim: $(COSIM)

build/cosim/squef_seq.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s squef_seq_cosim $(RTL)

# Benches use a 20-clock program pulse to keep whole-macro runs short.
build/cosim/squef_seq_pgm20.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s squef_seq_cosim -P squef_seq_cosim.PGM_CYCLES=20 $(RTL)

# Drawn column, from the KLayout script with the kit's PCells
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# One script a drawn block, each writing build/gds/BLOCK.gds
LAYOUT_SCRIPTS := $(filter-out layout/squef_draw.py,$(wildcard layout/squef_*.py))
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(LAYOUT_SCRIPTS))

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py layout/squef_draw.py
	mkdir -p $(@D)
	klayout -zz -r $<

build/gds/squef_col.gds: layout/squef_core.py

# The whole-macro rows simulate Magic's extraction of each drawn block (signoff extract, on the
# block's own configuration) with its parallel fingers written as the kit's multi-finger devices,
# which halves the transistors that ngspice evaluates. Every capacitor is kept.
MERGED := $(patsubst build/gds/%.gds,build/merged/%.spice,$(LAYOUTS))

merged: $(MERGED)

build/merged/%.spice: build/gds/%.gds signoff/%.toml scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

# The space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f), which the kit's deck that signoff runs
# does not find between two wide lines; listed as wide_space in signoff/pending
wide-space: $(LAYOUTS)
	$(PYTHON) scripts/wide_space.py $(LAYOUTS)

layout-picture: build/gds/squef_core.gds
	klayout -zz -r layout/plot_core.py

unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	yosys -q -s tests/rtl/synth.ys

signoff: cosim layout merged
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit $$?; done

# Block benches at the crossings, outside CI; the record goes to doc/crossings.md.
crossings:
	$(PYTHON) scripts/crossings.py

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Run every configuration in signoff/, then print the open items, whatever the verdicts. The
# whole macro takes every core; the drawn blocks run one after another beside it on two, so that
# their single-threaded DRC and LVS steps fill the cores that the macro's last runs leave idle.
BLOCK_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

test: cosim layout wide-space merged unit rtl-test
	mkdir -p build/logs
	status=0; \
	$(SIGNOFF) run $(CONFIG) > build/logs/squef.log 2>&1 & macro=$$!; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run -j 2 $$config > build/logs/$$name.log 2>&1 || status=$$?; \
	  cat build/logs/$$name.log; \
	done; \
	wait $$macro || status=$$?; \
	echo "signoff run $(CONFIG)"; cat build/logs/squef.log; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
