PYTHON ?= python3
CORNER ?= tt
TOP ?= talmox
export PYTHONDONTWRITEBYTECODE = 1

.PHONY: all chain trim model gmid layout extract rules pictures datasheet noise-levers mfb-search folding-check tests test signoff loops-zero-source loops-legs source-range clean

all: chain

chain:
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=build/benches/$(TOP)/$(CORNER)/chain $(PYTHON) benches/chain.py --top $(TOP)

trim:
	$(PYTHON) talmox/trim.py --corner $(CORNER) --top $(TOP)

# the model bench at one corner: block runs into the model, against the chain's own run
model:
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=build/benches/$(TOP)/$(CORNER)/model $(PYTHON) benches/model.py --top $(TOP)

gmid:
	$(PYTHON) scripts/gmid.py

# Drawn blocks, and those of them whose MOS fingers are merged back after extraction
BLOCKS = modin ota1 ota2 bias demod lpf inverter_network stage1_mfb_network stage2_mfb_network
MERGED = modin ota1 ota2 bias demod stage1_mfb_network
DRAWN = build/extracted/drawn.spice

layout:
	for block in $(BLOCKS); do $(PYTHON) layout/$$block.py || exit 1; done

# Magic's netlist of each drawn block, from signoff, with its parallel fingers merged, and all
# of them in one file for the make targets that simulate the drawn macro
extract: layout
	for block in $(BLOCKS); do \
		signoff extract layout/extract.toml $$block > build/extracted-$$block.log 2>&1 \
			|| { cat build/extracted-$$block.log; exit 1; }; \
	done
	for block in $(MERGED); do \
		$(PYTHON) layout/fingers.py build/extracted/$$block.spice \
			build/extracted/$$block.merged.spice || exit 1; \
	done
	cat $(foreach block,$(BLOCKS),build/extracted/$(block)$(if $(filter $(block),$(MERGED)),.merged).spice) > $(DRAWN)

rules: layout
	$(PYTHON) layout/rules.py $(BLOCKS:%=build/gds/%.gds)

pictures: layout
	$(PYTHON) scripts/layout_png.py $(BLOCKS)

# The datasheet's plots and its table of characteristics, from the drawn blocks' extraction
# and the last signoff run's figures. RUN names that run in the table's caption. TOP=talmox_mfb
# makes the variant's four plots and its own table.
datasheet: extract
	$(PYTHON) scripts/datasheet.py --top $(TOP) --run "$(RUN)"

# Stage 1's noise levers ranked by the nodal model (no simulation, about 3 minutes)
noise-levers:
	$(PYTHON) scripts/noise_levers.py

# The multiple-feedback stage 1's R1 ranked by the nodal model (no simulation)
mfb-search:
	$(PYTHON) scripts/stage1_mfb_search.py

# The noise bench's folding estimate against a transient with seeded input noise, at
# fast_hot with the drawn blocks extracted: two seeds side by side, about an hour.
folding-check: extract
	SIGNOFF_NETLIST=$(CURDIR)/$(DRAWN) $(PYTHON) scripts/folding_check.py --corner fast_hot

tests:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, run side by side on the machine's cores.
signoff: extract
	$(PYTHON) scripts/signoff_all.py

test: tests rules signoff

# Stage 1 must stay stable with a 0 ohm source (1 mohm here, since ngspice refuses 0).
LOOPS_DECK = $(if $(filter talmox_mfb,$(TOP)),benches/loops_mfb.sp,benches/loops.sp)

loops-zero-source:
	$(PYTHON) scripts/sim.py $(LOOPS_DECK) --corner $(CORNER) --param leg=1m \
		--out build/sim/loops_zero_source/$(TOP)/$(CORNER) > /dev/null
	$(PYTHON) benches/loops_post.py build/sim/loops_zero_source/$(TOP)/$(CORNER)

# The chain at bridge legs 10% off the tester's 5 kohm, drawn blocks extracted
SOURCE_CORNERS ?= fast_hot slow_hot_low_rc slow_cold_low_rc

source-range: extract
	$(PYTHON) scripts/source_range.py --top $(TOP) --corners $(SOURCE_CORNERS) --legs 4500 5500 \
		--netlist $(DRAWN) --jobs 4

# Every loop's margin against the bridge legs at the variant's corners and crossings, drawn
# blocks extracted (about 3 minutes on 8 cores)
LEGS_CORNERS ?= tt slow_cold fast_hot fast_hot_high_rc slow_hot_high_rc slow_cold_low_rc \
	slow_hot_low_rc fast_hot_low_rc fast_cold_high_rc
LEGS ?= 0.001 2500 5000 7500 10000 12500 15000 20000 25000

loops-legs: extract
	$(PYTHON) scripts/loops_legs.py --top talmox_mfb --corners $(LEGS_CORNERS) --legs $(LEGS) \
		--netlist $(DRAWN) --jobs 8

clean:
	rm -rf build
