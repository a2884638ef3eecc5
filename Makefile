# aalwaveletfilter: tables, synthesis, benches, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/aalwaveletfilter.toml
CORNERS := tt ss ff
BENCH ?= response
CORNER ?= tt

.PHONY: all tables synth bench test signoff clean

all: test

tables:
	for corner in $(CORNERS); do $(PYTHON) -m aal.tables --corner $$corner || exit 1; done

synth:
	$(PYTHON) -m aal.synth

# one bench at one corner, e.g. make bench BENCH=impulse CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
