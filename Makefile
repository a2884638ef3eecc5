# aalwaveletfilter: tables, synthesis, benches, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/aalwaveletfilter.toml
CORNERS := tt ss ff
BENCH ?= response
CORNER ?= tt

.PHONY: all tables synth bench plots test signoff clean layout crossings range_changes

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

# GDS of the drawn core, build/gds/replica_bias.gds and build/gds/replica_cell.gds
layout:
	$(PYTHON) layout/draw_core.py --out build/gds

signoff:
	signoff run $(CONFIG)

# Outside CI: each block's shortest bench at the crossings of the specification's
# ranges, one run folder per corner under build/crossings, failures kept, and
# their table in build/crossings/crossings.rst
CROSSINGS := benches/crossings.toml
JOBS ?= 2
crossings:
	mkdir -p build/crossings
	for corner in ss_cold_1v98 ff_hot_1v62 ss_rc_low ff_rc_high; do \
	    signoff sim $(CROSSINGS) cell_loop cell_gm bias stability --corner $$corner \
	        --out build/crossings/$$corner -j $(JOBS) > build/crossings/$$corner.log 2>&1 || true; \
	done
	for corner in sf fs; do \
	    signoff sim $(CROSSINGS) cell_loop stability --corner $$corner \
	        --out build/crossings/$$corner -j $(JOBS) > build/crossings/$$corner.log 2>&1 || true; \
	done
	$(PYTHON) -m aal.crossings --config $(CROSSINGS) --out build/crossings/crossings.rst \
	    build/crossings/ss_cold_1v98 build/crossings/ff_hot_1v62 build/crossings/ss_rc_low \
	    build/crossings/ff_rc_high build/crossings/sf build/crossings/fs

# Outside CI: the whole filter changing range both ways while running, at tt
range_changes:
	signoff sim $(CROSSINGS) range_changes --corner tt --out build/range_changes -j 1

clean:
	rm -rf build
