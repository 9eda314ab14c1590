# RTO delta-sigma modulator

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all sdm unit layout plots signoff test clean

all: test

# Whole-circuit run at one corner, printing the weighted bitstream mean
sdm:
	signoff sim signoff/rto_sdm.toml sdm_dc --corner $(CORNER)

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_KLAYOUT ?= $(PYTHON_EXE)

# Drawn cells, always redrawn (a few seconds). Magic exits 0 even when a
# script fails, so the GDS is removed first and must be there afterwards.
layout:
	mkdir -p build/layout
	rm -f build/layout/ota1_core.gds
	cd build/layout && $(MAGIC) ../../layout/ota1_core.tcl </dev/null >ota1_core.log 2>&1
	@test -s build/layout/ota1_core.gds || { tail -20 build/layout/ota1_core.log; exit 1; }

# Pictures for the documents
plots: layout
	mkdir -p doc/plots
	$(PYTHON_KLAYOUT) layout/plot_layout.py build/layout/ota1_core.gds doc/plots/ota1_core_layout.png

# Unit tests of the measurement code
unit:
	$(PYTHON) -m unittest discover -s tests -v

# Every configuration, whole
signoff: layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
