PYTHON ?= python3
CORNER ?= tt
export PYTHONDONTWRITEBYTECODE = 1

.PHONY: all chain trim gmid tests test signoff loops-zero-source clean

all: chain

chain:
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=build/benches/$(CORNER)/chain $(PYTHON) benches/chain.py

trim:
	$(PYTHON) talmox/trim.py --corner $(CORNER)

gmid:
	$(PYTHON) scripts/gmid.py

tests:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/talmox.toml

test: tests signoff

# Stage 1 must stay stable with a 0 ohm source (1 mohm here, since ngspice refuses 0).
loops-zero-source:
	$(PYTHON) scripts/sim.py benches/loops.sp --corner $(CORNER) --param leg=1m \
		--out build/sim/loops_zero_source/$(CORNER) > /dev/null
	$(PYTHON) benches/loops_post.py build/sim/loops_zero_source/$(CORNER)

clean:
	rm -rf build
