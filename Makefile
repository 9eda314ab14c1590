# RTO delta-sigma modulator

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all sdm unit signoff test clean

all: test

# Whole-circuit run at one corner, printing the weighted bitstream mean
sdm:
	signoff sim signoff/rto_sdm.toml sdm_dc --corner $(CORNER)

# Unit tests of the measurement code
unit:
	$(PYTHON) -m unittest discover -s tests -v

# Every configuration, whole
signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
