PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout tables netlists test sim check signoff pending clean mismatch crossing longrun powerup datasheet

all: rtl netlists layout

rtl: build/decoder.vvp

build/decoder.vvp: rtl/decoder.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

layout: build/layout/array.gds build/layout/bias.gds build/layout/switchrow.gds

build/layout/array.gds: layout/array.py huesteer/floorplan.py huesteer/write_array.py circuits/unit.spice
	$(PYTHON) layout/array.py $@

build/layout/bias.gds: layout/bias.py layout/array.py huesteer/floorplan.py huesteer/write_array.py circuits/unit.spice circuits/bias.spice
	$(PYTHON) layout/bias.py $@

# the row's common nodes meet the array's drain ports, read from the array's GDS
build/layout/switchrow.gds: layout/switchrow.py layout/array.py build/layout/array.gds circuits/switchrow.spice huesteer/floorplan.py
	$(PYTHON) layout/switchrow.py $@

tables:
	$(PYTHON) sizing/tables.py --out build/sizing

# generated sources are rewritten, then compared with what is committed
netlists:
	$(PYTHON) -m huesteer.write_array
	$(PYTHON) -m huesteer.stimulus
	git diff --exit-code circuits/array.spice benches/dac.sp benches/power.sp

test:
	$(PYTHON) -m pytest -q tests

sim: rtl layout
	@echo "== dac bench: the whole circuit at typical, both ranges side by side"
	$(SIGNOFF) sim signoff/huesteer.toml dac --corner typical --samples 0
	@echo "== fullscale bench: both full scales of the core at typical"
	$(SIGNOFF) sim signoff/huesteer.toml fullscale --corner typical --samples 0

# every configuration runs whole, and the pending list is printed whatever the verdicts.
# signoff gives each planted fault its run's cores over the number of faults: two of
# eight for the four of huesteer.toml, which runs the floorplan fault's three model
# runs in two rounds while the other faults have ended. Half as many runs again as
# cores gives each fault three.
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) * 3 / 2 )))
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run -j $(SIGNOFF_JOBS) $$config"; \
		$(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# outside CI: low-range linearity and the range ratio over fixed-seed mismatch samples
MISMATCH_SAMPLES ?= 30
MISMATCH_CORNERS ?= typical slow_cold fast_hot
MISMATCH_JOBS ?= 6
MISMATCH_OUT ?= build/mismatch
mismatch:
	@mkdir -p $(MISMATCH_OUT); status=0; for corner in $(MISMATCH_CORNERS); do \
		$(SIGNOFF) sim signoff/huesteer.toml linearity --samples $(MISMATCH_SAMPLES) --corner $$corner \
			--at high_range=0 -j $(MISMATCH_JOBS) --out $(MISMATCH_OUT)/linearity-$$corner || status=1; \
		$(SIGNOFF) sim signoff/huesteer.toml fullscale --samples $(MISMATCH_SAMPLES) --corner $$corner \
			-j $(MISMATCH_JOBS) --out $(MISMATCH_OUT)/fullscale-$$corner || status=1; \
	done; \
	$(PYTHON) -m huesteer.sweep --samples $(MISMATCH_SAMPLES) --corners "$(MISMATCH_CORNERS)" \
		$(foreach corner,$(MISMATCH_CORNERS),$(MISMATCH_OUT)/linearity-$(corner)/spec/values.csv \
		$(MISMATCH_OUT)/fullscale-$(corner)/spec/values.csv) > $(MISMATCH_OUT)/summary.txt || status=1; \
	cat $(MISMATCH_OUT)/summary.txt; exit $$status

# outside CI: the shortest benches at the crossing corners of signoff/crossing/corners.toml,
# and the dynamic benches with VDD and VDDD apart
CROSSING ?= ss_1v08_hot,ff_1v08_hot,ss_cold_bcs,ff_cold_wcs,tt_wcs,tt_bcs
SPLIT ?= ss_hot_split,ff_cold_split
crossing: rtl layout
	mkdir -p build/crossing
	cat signoff/huesteer.toml signoff/crossing/corners.toml > build/crossing/huesteer.toml
	$(SIGNOFF) sim build/crossing/huesteer.toml headroom linearity settling noise --corner $(CROSSING) \
		--samples 0 --at high_range=0,1 -j 6 --out build/crossing/ranged
	$(SIGNOFF) sim build/crossing/huesteer.toml fullscale recovery --corner $(CROSSING) \
		--samples 0 -j 6 --out build/crossing/fixed
	$(SIGNOFF) sim build/crossing/huesteer.toml fullscale --corner ff_1v08_hot --samples 30 -j 6 --out build/crossing/ratio
	$(SIGNOFF) sim build/crossing/huesteer.toml settling glitch dac --corner $(SPLIT) \
		--samples 0 --at high_range=0,1 -j 6 --out build/crossing/split

# outside CI: the model over many fixed seeds, unit sigma from the schematic unit's own mismatch runs
LONGRUN_SEEDS ?= 200
LONGRUN_CORNERS ?= typical slow_cold fast_hot
LONGRUN_UNIT_SAMPLES ?= 30
LONGRUN_OUT ?= build/longrun
longrun: rtl layout
	@mkdir -p $(LONGRUN_OUT); status=0; for corner in $(LONGRUN_CORNERS); do \
		$(SIGNOFF) sim signoff/huesteer.toml model --corner $$corner --samples 0 \
			--out $(LONGRUN_OUT)/model-$$corner || status=1; \
		$(SIGNOFF) sim signoff/huesteer.toml unitmatch --corner $$corner --samples $(LONGRUN_UNIT_SAMPLES) \
			--at high_range=0,1 -j 6 --out $(LONGRUN_OUT)/unit-$$corner || status=1; \
	done; \
	$(PYTHON) -m huesteer.longrun --seeds $(LONGRUN_SEEDS) --corners "$(LONGRUN_CORNERS)" \
		--runs $(LONGRUN_OUT) > $(LONGRUN_OUT)/summary.txt || status=1; \
	cat $(LONGRUN_OUT)/summary.txt; exit $$status

# the power-up rows alone, every corner and both ranges
POWERUP_OUT ?= build/powerup
powerup: rtl layout
	$(SIGNOFF) sim signoff/huesteer.toml powerup --corner typical,slow_cold,fast_hot --samples 0 \
		--at high_range=0,1 -j 6 --out $(POWERUP_OUT)

# datasheet plots, redrawn from the records of the last whole signoff run, and the drawn blocks
DATASHEET_RUN ?= build/signoff/huesteer
datasheet: layout
	$(PYTHON) -m huesteer.plots $(DATASHEET_RUN) doc --spectrum $(DATASHEET_RUN)/spec/model/typical/model_samples.txt
	klayout -zz -r layout/render.py -rd gds=build/layout/array.gds -rd png=doc/array_layout.png
	klayout -zz -r layout/render.py -rd gds=build/layout/switchrow.gds -rd png=doc/switchrow_layout.png -rd width=1000
	klayout -zz -r layout/render.py -rd gds=build/layout/bias.gds -rd png=doc/bias_layout.png

pending:
	@cat signoff/pending

check: all test signoff

clean:
	rm -rf build
