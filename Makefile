# SQUEF build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/squef.toml
COSIM := build/cosim/squef_seq.vvp build/cosim/squef_seq_pgm10.vvp
RTL := rtl/squef_seq.sv rtl/squef_seq_cosim.sv

.PHONY: all cosim test unit rtl-test signoff pending crossings clean

all: cosim
	$(SIGNOFF) sim $(CONFIG) macro --corner tt

cosim: $(COSIM)

build/cosim/squef_seq.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s squef_seq_cosim $(RTL)

# Benches use a 10-clock program pulse to keep whole-macro runs short.
build/cosim/squef_seq_pgm10.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s squef_seq_cosim -P squef_seq_cosim.PGM_CYCLES=10 $(RTL)

unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	$(PYTHON) tests/rtl/run.py

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

# Block benches at the crossings, outside CI; the record goes to doc/crossings.md.
crossings:
	$(PYTHON) scripts/crossings.py

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Print the open items after the verdict, whatever it is.
test: cosim unit rtl-test
	status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
