PYTHON ?= python3
CORNER ?= tt
export PYTHONDONTWRITEBYTECODE = 1

.PHONY: all chain trim gmid layout extract rules pictures tests test signoff loops-zero-source clean

all: chain

chain:
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=build/benches/$(CORNER)/chain $(PYTHON) benches/chain.py

trim:
	$(PYTHON) talmox/trim.py --corner $(CORNER)

gmid:
	$(PYTHON) scripts/gmid.py

BLOCKS = modin ota1

layout:
	for block in $(BLOCKS); do $(PYTHON) layout/$$block.py || exit 1; done

# Magic's netlist of each drawn block, from signoff, with its parallel fingers merged
extract: layout
	for block in $(BLOCKS); do \
		signoff extract layout/extract.toml $$block > build/extracted-$$block.log 2>&1 \
			|| { cat build/extracted-$$block.log; exit 1; }; \
		$(PYTHON) layout/fingers.py build/extracted/$$block.spice \
			build/extracted/$$block.merged.spice || exit 1; \
	done

rules: layout
	$(PYTHON) layout/rules.py $(BLOCKS:%=build/gds/%.gds)

pictures: layout
	$(PYTHON) scripts/layout_png.py $(BLOCKS)

tests:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, run side by side on the machine's cores.
signoff: extract
	$(PYTHON) scripts/signoff_all.py

test: tests rules signoff

# Stage 1 must stay stable with a 0 ohm source (1 mohm here, since ngspice refuses 0).
loops-zero-source:
	$(PYTHON) scripts/sim.py benches/loops.sp --corner $(CORNER) --param leg=1m \
		--out build/sim/loops_zero_source/$(CORNER) > /dev/null
	$(PYTHON) benches/loops_post.py build/sim/loops_zero_source/$(CORNER)

clean:
	rm -rf build
