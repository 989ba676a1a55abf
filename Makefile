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
