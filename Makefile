# aalwaveletfilter: tables, synthesis, benches, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/aalwaveletfilter.toml
CORNERS := tt ss ff
BENCH ?= response
CORNER ?= tt

.PHONY: all tables synth bench plots test signoff clean layout crossings spread range_changes l2_mismatch results model model_thd power_up \
	model_pulses model_range_change

all: test

tables:
	for corner in $(CORNERS); do $(PYTHON) -m aal.tables --corner $$corner || exit 1; done

synth:
	$(PYTHON) -m aal.synth

# one bench at one corner, e.g. make bench BENCH=impulse CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# datasheet plots from the tt runs of the response and impulse benches, and the layout
plots: layout
	signoff sim $(CONFIG) response --corner tt --out build/plots/response
	signoff sim $(CONFIG) impulse --corner tt --out build/plots/impulse
	$(PYTHON) -m aal.plots build/plots/response/spec/response/tt build/plots/impulse/spec/impulse/tt

# results table of the datasheet from the last whole sign-off of both configurations
results:
	$(PYTHON) -m aal.results build/signoff/aalwaveletfilter build/signoff/aalwaveletfilter_core \
	    --out doc/results.rst

test:
	$(PYTHON) -m pytest -q tests

# GDS of the drawn core, build/gds/replica_bias.gds and build/gds/replica_cell.gds
layout:
	$(PYTHON) layout/draw_core.py --out build/gds

signoff:
	signoff run $(CONFIG)

# Outside CI: each block's benches and the whole-filter response at every
# crossing of the specification's ranges, and the other whole-filter benches
# at the four supply and temperature crossings. One run folder per corner under
# build/crossings, failures kept, and their table in build/crossings/crossings.rst.
# Two mismatch samples at the four supply and temperature crossings, so that
# bench offset runs there; the 30-sample rows run at tt in CI.
CROSSINGS := benches/crossings.toml
JOBS ?= 2
BLOCK_BENCHES := cell_gm cell_loop cell_pm cell_rout bias stability response
FILTER_BENCHES := impulse startup thd offset supply
SUPPLY_CROSSINGS := ss_cold_1v98 ff_hot_1v62 ff_cold_1v98 ss_hot_1v62
OTHER_CROSSINGS := ss_rc_low ff_rc_high sf fs ff_cold_rc_high fs_rc_low sf_rc_high
crossings: layout
	mkdir -p build/crossings
	for corner in $(SUPPLY_CROSSINGS); do \
	    signoff sim $(CROSSINGS) $(BLOCK_BENCHES) $(FILTER_BENCHES) --corner $$corner --samples 2 \
	        --out build/crossings/$$corner -j $(JOBS) > build/crossings/$$corner.log 2>&1 || true; \
	done
	for corner in $(OTHER_CROSSINGS); do \
	    signoff sim $(CROSSINGS) $(BLOCK_BENCHES) --corner $$corner --samples 0 \
	        --out build/crossings/$$corner -j $(JOBS) > build/crossings/$$corner.log 2>&1 || true; \
	done
	$(PYTHON) -m aal.crossings --config $(CROSSINGS) --out build/crossings/crossings.rst \
	    $(addprefix build/crossings/,$(SUPPLY_CROSSINGS) $(OTHER_CROSSINGS))

# Outside CI: R1, the MIM and a unit string at the bias point, for the centre
# frequency's spread at each process corner and both temperature ends
spread: layout
	signoff sim $(CROSSINGS) spread --corner tt,ss_cold,ff_hot --at temp=0,27,70 \
	    --out build/spread -j $(JOBS)

# Outside CI: the whole filter changing range both ways while running, at tt
range_changes:
	signoff sim $(CROSSINGS) range_changes --corner tt --out build/range_changes -j 1

# Outside CI: the impulse response of five mismatch samples on both ranges at tt
l2_mismatch:
	signoff sim $(CROSSINGS) impulse --corner tt --out build/l2_mismatch -j $(JOBS)

# Outside CI: power-up from 0 V with ibias rising with the supply, at 10 us,
# 1 ms and 10 ms ramps and the input common mode at vcm and vcm +- 50 mV, at
# the three corners, then the impulse response. Failures are kept; the table is
# build/power_up/spec/table.md and the log build/power_up.log
POWER_UP_JOBS ?= 6
power_up: layout
	mkdir -p build
	signoff sim benches/power_up.toml power_up --corner tt,ss_cold,ff_hot \
	    --out build/power_up -j $(POWER_UP_JOBS) > build/power_up.log 2>&1 || true
	cat build/power_up.log

# Verilog-A model, compiled by OpenVAF; the bench "model" compiles its own copy
model:
	mkdir -p build/model
	openvaf model/aalwaveletfilter.va -o build/model/aalwaveletfilter.osdi

# Outside CI: runs of the model with its parameters from one corner of the bench
# "model", e.g. make model_thd MODEL_CORNER=ss_cold; results under build/model_runs
MODEL_CORNER ?= tt
MODEL_RUN ?= build/model/$(MODEL_CORNER)
MODEL_PARAMETERS := $(MODEL_RUN)/spec/model/$(MODEL_CORNER)/model_parameters.spice
MODEL_RUNS = $(PYTHON) -m aal.model_runs --parameters $(MODEL_PARAMETERS) --osdi build/model/aalwaveletfilter.osdi \
	--out build/model_runs/$(MODEL_CORNER)

$(MODEL_PARAMETERS):
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER) --out $(MODEL_RUN) -j 2

model_thd: model $(MODEL_PARAMETERS)
	$(MODEL_RUNS) thd

model_pulses: model $(MODEL_PARAMETERS)
	$(MODEL_RUNS) pulses

model_range_change: model $(MODEL_PARAMETERS)
	$(MODEL_RUNS) range_change

clean:
	rm -rf build
