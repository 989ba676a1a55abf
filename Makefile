CORNER ?= tt
CONFIG := signoff/kea_strobe.toml
PYDEPS := build/.requirements

# Python packages of the benches, installed once per clone
$(PYDEPS): requirements.txt
	mkdir -p build
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

.PHONY: lane test servo-test frontend-test channel frontend cmp th adc clkbuf ladder cal cal-test model budget layout layout-test layout-png rx-cases clean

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

# The trim bench over the fixed mismatch samples at tt, two at a time; the run stays in build/cal/.
# The summary is printed whether or not the rows are met; the exit status is signoff's.
CAL_SAMPLES ?= 100
CAL_JOBS ?= 2
cal: $(PYDEPS)
	signoff sim $(CONFIG) comparator --corner tt --samples $(CAL_SAMPLES) -j $(CAL_JOBS) --out build/cal; \
	status=$$?; \
	python3 benches/cal_summary.py build/cal --samples $(CAL_SAMPLES) --write build/cal/summary.txt || exit 1; \
	exit $$status

# The logic's CAL cases from the trim bench: make cal, then every code's offset of four of its samples
# into tests/cases/cal_samples.txt (tests/cases/README.md).
.PHONY: cal-cases
cal-cases: cal
	python3 tests/cases/gen_cal_cases.py --samples $(CAL_SAMPLES) --jobs $(CAL_JOBS)

# The trim bench's own measurement code on synthetic comparators.
cal-test:
	python3 tests/test_comparator.py

# kea_cmp's noise method against a seeded trrandom source at tt (build/test_cmp_noise/).
.PHONY: cmp-noise-test
cmp-noise-test:
	python3 tests/test_cmp_noise.py

# kea_th and kea_cmp drawn in Magic from the kit's device generators, written as GDS to build/layout/,
# then extracted (capacitance only) with their parallel fingers merged into build/layout/CELL.spice.
# Magic goes on after an error in its script, so its products are removed first and checked after.
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := kea_th kea_cmp
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
layout: layout-test
	mkdir -p build/layout
	rm -f $(LAYOUTS) build/layout/*.nets build/layout/*.ext build/layout/*.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl < /dev/null > build/layout.log 2>&1 || true
	@for f in $(LAYOUTS); do test -s $$f || { echo "make layout: $$f not written (build/layout.log)" >&2; exit 1; }; done
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1 || true
	for c in $(DRAWN); do python3 layout/merge_fingers.py build/layout/$$c.magic.spice build/layout/$$c.spice || exit 1; done

# The finger merge's short tests.
layout-test:
	python3 tests/test_merge_fingers.py

# Pictures of the drawn cells for the docs (generated; remake after make layout).
layout-png:
	klayout -zz -r layout/png.py -rd gds=build/layout/kea_th.gds -rd png=doc/layout_kea_th.png
	klayout -zz -r layout/png.py -rd gds=build/layout/kea_cmp.gds -rd png=doc/layout_kea_cmp.png

# Not built yet: each stands in signoff/pending.
budget:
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

# ---- Threshold searches: decisions read at the capture edge and unresolved ones retried, on a stand-in latch
# (benches/spicelib.py, benches/modelblocks.py)
servo-test:
	python3 tests/test_servo.py

# ---- Front end: the short tests of its run level and of the held pulse's cursors (benches/frontend.py,
# benches/modelblocks.py)
frontend-test:
	python3 tests/test_frontend.py

# The logic's self-checking bench around the link model, with the Icarus reset test.
.PHONY: rtl
rtl:
	python3 benches/rtl/rtl.py

# ---- Lock window: the model bench at tt, ss and ff, then its lock case with the front end's gain from -4 to +4 dB
# in 0.5 dB steps on each corner's parameter file (model/lock_window.py); results in model/README.md
WINDOW_CORNERS := tt ss ff
.PHONY: lock-window lock-window-test
lock-window: $(PYDEPS)
	mkdir -p build/window
	for c in $(WINDOW_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$c --out build/window/$$c > build/window/$$c.log 2>&1 & \
	done; wait
	python3 model/lock_window.py -j 6 $(foreach c,$(WINDOW_CORNERS),$(c)=build/window/$(c)/spec/model/$(c)/blocks/model_params.txt)

lock-window-test:
	python3 tests/test_lock_window.py
