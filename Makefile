CORNER ?= tt
CONFIG := signoff/kea_strobe.toml
PYDEPS := build/.requirements

# Python packages of the benches, installed once per clone
$(PYDEPS): requirements.txt
	mkdir -p build
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

.PHONY: lane test channel frontend cmp th adc clkbuf ladder cal model budget layout rx-cases clean

# The whole lane in transistors at one corner: TX, channel, kea_lane, the RTL on its codes.
lane: $(PYDEPS)
	signoff sim $(CONFIG) lane --corner $(CORNER)

# The test command that the README names: every check of the configuration.
test: $(PYDEPS)
	signoff run $(CONFIG)

# Block benches, one corner at a time.
channel frontend cmp th adc clkbuf ladder: $(PYDEPS)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The logic's own cases on ideal codes (tests/cases/README.md lists them).
rx-cases: $(PYDEPS)
	python3 tests/cases/run_cases.py

# The link model at one corner: block measurements, then the model's cases around kea_rx.
model:
	signoff sim $(CONFIG) model --corner $(CORNER)

# ---- Logic synthesis and timing before the flow ----
# Yosys and ABC onto the typical library, buffer trees, OpenSTA at the slow and fast
# libraries; products in build/synth/.
.PHONY: synth
synth:
	python3 flow/synth.py

# Not built yet: each stands in signoff/pending.
cal budget layout:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

# ---- crossed corners (outside CI) ----
# Every block bench but adc (about 30 CPU-minutes) and lane at the crossings of process, supply,
# temperature and passive corners that tt, ss and ff leave out; the configuration is generated
# into build/crossed/, so CI never runs it. JOBS=2 runs two benches side by side.
JOBS ?= 1
.PHONY: crossed
crossed:
	python3 benches/crossed.py --jobs $(JOBS)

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

# ---- Lane and bench clocks: the short tests of their own measurements (benches/lane.py, benches/clkbuf.py,
# the clock sources of benches/spicelib.py)
lane-test:
	python3 tests/test_lane.py
	python3 tests/test_clocks.py

# The logic's self-checking bench around the link model, with the Icarus reset test.
.PHONY: rtl
rtl:
	python3 benches/rtl/rtl.py
