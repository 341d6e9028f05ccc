PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl tables netlists test sim check signoff pending clean

all: rtl netlists

rtl: build/decoder.vvp

build/decoder.vvp: rtl/decoder.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

tables:
	$(PYTHON) sizing/tables.py --out build/sizing

# generated sources are rewritten, then compared with what is committed
netlists:
	$(PYTHON) -m huesteer.write_array
	$(PYTHON) -m huesteer.stimulus
	git diff --exit-code circuits/array.spice benches/dac.sp benches/power.sp

test:
	$(PYTHON) -m pytest -q tests

sim: rtl
	$(SIGNOFF) sim signoff/huesteer.toml dac --corner typical --samples 0
	$(SIGNOFF) sim signoff/huesteer.toml fullscale --corner typical --samples 0

# every configuration runs whole, and the pending list is printed whatever the verdicts
signoff: rtl
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

pending:
	@cat signoff/pending

check: all test signoff

clean:
	rm -rf build
