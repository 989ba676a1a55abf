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

# ---- Logic synthesis and timing before the flow ----
# Yosys and ABC onto the typical library, buffer trees, OpenSTA at the slow and fast
# libraries; products in build/synth/.
.PHONY: synth
synth:
	python3 flow/synth.py

# Not built yet: each stands in signoff/pending.
cal model budget layout:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

clean:
	rm -rf build
