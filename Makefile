# kea-strobe: the project's make targets. Every simulation goes through signoff, which
# loads the corner's models and hands the leaf cells to the benches.
CORNER ?= tt
CONFIG := signoff/kea_strobe.toml

.PHONY: lane test channel frontend cmp th adc clkbuf ladder cal model budget layout rx-cases clean

# The whole lane in transistors at one corner: TX, channel, kea_lane, the RTL on its codes.
lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

# The test command that the README names: every check of the configuration.
test:
	signoff run $(CONFIG)

# Block benches, one corner at a time.
channel frontend cmp th adc clkbuf ladder:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The logic's own cases on ideal codes (tests/cases/README.md lists them).
rx-cases:
	python3 tests/cases/run_cases.py

# Not built yet: each stands in signoff/pending.
cal model budget layout:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

clean:
	rm -rf build

# ---- Model (model/): every case on the two development links of tests/cases/gen_params.py
# The peaked link swings like the lane (about +-300 mV), so it runs with the lane's loop gains.
model-dev:
	mkdir -p build/model
	python3 tests/cases/gen_params.py --link onepole --out build/model/onepole.txt
	python3 tests/cases/gen_params.py --link peaked --out build/model/peaked.txt
	model/run_model.sh +params=build/model/onepole.txt +out=build/model/lock_onepole
	model/run_model.sh +params=build/model/peaked.txt +out=build/model/lock_peaked +kp_acq=4 +ki_acq=3 +kp_trk=7 +ki_trk=10

# The logic's self-checking bench around the link model, with the Icarus reset test.
.PHONY: rtl
rtl:
	python3 benches/rtl/rtl.py
