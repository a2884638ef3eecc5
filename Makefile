# aalwaveletfilter: tables, synthesis, benches, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/aalwaveletfilter.toml
CORNERS := tt ss ff
BENCH ?= response
CORNER ?= tt

.PHONY: all tables synth bench plots test signoff clean

all: test

tables:
	for corner in $(CORNERS); do $(PYTHON) -m aal.tables --corner $$corner || exit 1; done

synth:
	$(PYTHON) -m aal.synth

# one bench at one corner, e.g. make bench BENCH=impulse CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# datasheet plots from the tt runs of the response and impulse benches
plots:
	signoff sim $(CONFIG) response --corner tt --out build/plots/response
	signoff sim $(CONFIG) impulse --corner tt --out build/plots/impulse
	$(PYTHON) -m aal.plots build/plots/response/spec/response/tt build/plots/impulse/spec/impulse/tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
