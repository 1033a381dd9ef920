# sylrosc: trimmed 4.00 MHz clock macro on SKY130.
# make run      the trim search at a corner (default tt) on the extracted core: code, frequency, supply current
# make predict  the characterisation at every corner: predicted f(rail), drift, ladder taps
# make ladder   writes cells/sylrosc_ladder.spice from the last prediction's rails
# make sim      one sign-off bench at one corner: make sim BENCH=trim CORNER=tt
# make layout   draws the core into build/layout (GDS) and its pictures into doc
# make test     what CI runs: pytest, then the whole sign-off run
CORNER ?= tt
BENCH ?= trim
CONFIG := signoff/sylrosc.toml

# Project venv with pinned packages, made on first use. A pip install into the machine's Python
# would replace the numpy that the sign-off tool runs on, so nothing is installed there.
VENV := build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy==2.2.6 scipy==1.15.3 pytest==8.3.5
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

venv: $(VENV)/.installed

.PHONY: venv run extract predict ladder sim layout pictures crossings slow-settling datasheet plots pytest signoff test clean

# the drawn blocks as extracted, as the sign-off run simulates them
run: venv extract
	$(PYTHON) -m sylrosc.trim --corner $(CORNER)

# Prediction error (f predicted / f macro - 1), one-sided, so the range's margin is too. The
# quasi-static ring with the state's capacitance matrix is +1.0 to +3.6% fast of the extracted ring
# (`python3 -m sylrosc.char --corner C`, 2026-12-25). The whole macro runs slower still (LDO offset,
# the level shifter's load): the earlier predictor's +12% (sf_cold) and +16% (ff_hot) against the
# trim bench, scaled by the two predictors' ratio at each corner's 4 MHz rail, give +5.2 and +6.9%.
# The committed ladder (0.774-1.069 V) was derived with the earlier one-mean-Co predictor and its
# error of +12 to +16%. These figures give 0.780-1.066 V, inside it, so the committed ladder keeps
# at least the margin asked for and was not rewritten (design notes, "The prediction within 10%").
PREDICT_ERROR ?= 0.0515 0.0688

# every drawn block extracted into build/extracted: the Python benches and the characterisation read them
ANALOG := signoff/sylrosc_ring.toml signoff/sylrosc_ls.toml

extract: layout venv
	@for tool in signoff magic netgen; do command -v $$tool >/dev/null 2>&1 || { \
		echo "make extract: $$tool is not on PATH (the extraction needs the sign-off tool, Magic and netgen)" >&2; exit 1; }; done
	@for c in $(ANALOG); do signoff extract $$c || exit 1; done

predict: extract
	$(PYTHON) -m sylrosc.predict --out build/predict --jobs 2 --error $(PREDICT_ERROR)

# writes the ladder from the last prediction, and the trim search's start codes beside the benches
ladder: venv
	$(PYTHON) -m sylrosc.ladder --rails build/predict/rails.txt
	cp build/predict/codes.txt benches/predicted_codes.txt

sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# klayout.db is not in the machine's Python: the drawing needs KLayout's own (PYTHON_EXE)
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout:
	@if [ -z "$(KLAYOUT_PYTHON)" ] || ! "$(KLAYOUT_PYTHON)" -c "import klayout.db" 2>/dev/null; then \
		echo "make layout: no Python with klayout.db (set PYTHON_EXE or KLAYOUT_PYTHON)" >&2; exit 1; fi
	$(KLAYOUT_PYTHON) layout/draw_core.py --out build/layout
	$(KLAYOUT_PYTHON) layout/draw_ls.py --out build/layout

# the committed layout pictures in doc/
pictures: layout
	$(KLAYOUT_PYTHON) layout/draw_core.py --out build/layout --png doc
	$(KLAYOUT_PYTHON) layout/draw_ls.py --out build/layout --png doc

# Crossings of the specification's ranges, outside CI: each block's shortest bench at the corners
# of crossings/ (figures recorded in the design notes). Rerun whenever the ladder changes. Start-up
# runs at code 63 only, its slowest start and heaviest load.
CROSSINGS := x_ff_hot_low x_ss_cold_high x_ff_rescap_high x_ss_rescap_low

crossings: layout venv
	@rm -rf build/crossings; mkdir -p build/crossings; failed=""; corners=$$(echo $(CROSSINGS) | tr ' ' ','); \
	echo "== loop (codes 0 and 63), startup (code 63), level shifter at $$corners"; \
	signoff sim crossings/sylrosc.toml loop --corner $$corners --at code=0,63 --samples 0 -j 4 \
	  --out build/crossings/loop > build/crossings/loop.log 2>&1 || failed="$$failed loop"; \
	signoff sim crossings/sylrosc.toml startup --corner $$corners --at code=63 --samples 0 -j 4 \
	  --out build/crossings/startup > build/crossings/startup.log 2>&1 || failed="$$failed startup"; \
	signoff sim crossings/sylrosc_ls.toml ls --corner $$corners --samples 0 -j 4 \
	  --out build/crossings/ls > build/crossings/ls.log 2>&1 || failed="$$failed ls"; \
	grep -hE "^(loop|startup|ls) |^row " build/crossings/loop.log build/crossings/startup.log build/crossings/ls.log; \
	if [ -n "$$failed" ]; then echo "make crossings: failed:$$failed (logs in build/crossings)" >&2; exit 1; fi

# Power-on ramps, outside CI (figures recorded in the design notes): VDD from 0 in 10 us and in
# 100 us at every corner, and a brown-out (VDD to 1.0 V for 20 us and back) at every corner, EN
# tied high, code 63; two runs at a time. Each run's figures are in build/poweron/NAME.log.
POWERON_CORNERS := tt ss_cold ff_hot sf_cold fs_cold

.PHONY: poweron-ramps
poweron-ramps: venv
	@rm -rf build/poweron; mkdir -p build/poweron; \
	for c in $(POWERON_CORNERS); do for r in 10 100; do echo "$$c ramp$${r}us --ramp-us $$r"; done; \
	  echo "$$c dip --dip 1.0,20"; done | \
	xargs -P 2 -L 1 sh -c 'python3 -m sylrosc.poweron --corner $$0 --code 63 $$2 $$3 --out build/poweron/$$0_$$1 \
	  > build/poweron/$$0_$$1.log 2>&1 || echo "make poweron-ramps: $$0 $$1 failed (build/poweron/$$0_$$1.log)" >&2'; \
	grep -H -E "^(early_edges|min_period_ratio|err_pct|overshoot_mv|t_ready_us) " build/poweron/*.log; \
	! grep -L "^err_pct " build/poweron/*.log | grep -q .

# Supply events, outside CI (figures recorded in the design notes): at tt, fs_cold and ss_cold,
# codes 0 and 63, from the settled end of a start-up, VDD from 1.62 V stepped to 1.98 V and back
# in 1 us, then dips to 1.55 V for 20 us, 1.3 V for 50 us and 1.0 V for 20 us; and from 1.98 V a
# step to 1.62 V and back. Three runs at a time; each run's figures are in build/events/NAME.log.
EVENTS_CORNERS := tt fs_cold ss_cold
EVENTS_LOW := step:1.98,dip:1.55:20,dip:1.3:50,dip:1.0:20
EVENTS_HIGH := step:1.62

.PHONY: events-all
events-all: venv
	@rm -rf build/events; mkdir -p build/events; \
	for c in $(EVENTS_CORNERS); do for k in 0 63; do \
	  echo "$$c $$k 1.62 $(EVENTS_LOW) low"; echo "$$c $$k 1.98 $(EVENTS_HIGH) high"; done; done | \
	xargs -P 3 -L 1 sh -c 'python3 -m sylrosc.startup --corner $$0 --code $$1 --vdd $$2 --events $$3 --recover-us 30 \
	  --out build/events/$$0_code$$1_$$4 > build/events/$$0_code$$1_$$4.log 2>&1 || \
	  echo "make events-all: $$0 code $$1 from $$2 V failed (build/events/$$0_code$$1_$$4.log)" >&2'; \
	grep -H -E "^(step_dev_pct|events_min_period|events_min_phase|ready_delay_us|edges_ready_low) " build/events/*.log; \
	! grep -L "^events_min_period " build/events/*.log | grep -q .

# Temperature beyond the specification, outside CI (figures recorded in the design notes and the
# datasheet): every corner's process at -40 and 125 C, start-up from EN to READY with CLK and the
# running current at code 32, and the current with EN low at 1.98 V. Three runs at a time.
EXTREMES_CORNERS := tt ss_cold ff_hot sf_cold fs_cold

.PHONY: extremes
extremes: venv
	@rm -rf build/extremes; mkdir -p build/extremes; \
	for c in $(EXTREMES_CORNERS); do for t in -40 125; do echo "$$c $$t"; done; done | \
	xargs -P 3 -L 1 sh -c 'python3 -m sylrosc.extremes --corner $$0 --temp $$1 --out build/extremes/$$0_t$$1 \
	  > build/extremes/$$0_t$$1.log 2>&1 || echo "make extremes: $$0 at $$1 C failed (build/extremes/$$0_t$$1.log)" >&2; \
	  signoff sim signoff/sylrosc.toml idle --corner $$0 --at temp=$$1 --at vdd=1.98 --samples 0 \
	  --out build/extremes/idle_$$0_t$$1 > build/extremes/idle_$$0_t$$1.log 2>&1 || \
	  echo "make extremes: EN-low current of $$0 at $$1 C failed (build/extremes/idle_$$0_t$$1.log)" >&2'; \
	grep -H -E "^(ready_us|f_mhz|idd_ua) " build/extremes/*_t*.log; grep -H -E "en_low_na" build/extremes/idle_*.log

# Running current by block for the datasheet's current table, outside CI: make budget CORNER=fs_cold
# CODE=30 TEMP=70 VDD=1.98 (the corner's own temperature and supply when not given)
.PHONY: budget
budget: venv
	@test -n "$(CODE)" || { echo "make budget: give CODE, the trim code to run at" >&2; exit 2; }
	$(PYTHON) -m sylrosc.budget --corner $(CORNER) --code $(CODE) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD))

# The slow-settling case (design review R5), planted in a copy of the project and run at one corner:
# the startup row must fail on it.
slow-settling: layout venv
	rm -rf build/slow_settling; mkdir -p build/slow_settling/build
	rsync -a --exclude build --exclude .git ./ build/slow_settling/
	cp -r build/layout build/slow_settling/build/
	cd build/slow_settling && patch -p1 < tests/faults/slow_settling.patch && \
	  signoff sim signoff/sylrosc.toml startup --corner sf_cold --at code=63 --samples 0

# Datasheet runs, outside CI (figures recorded in doc/datasheet.md): the sheet bench at every
# corner (frequency against code, CLK's edges, EN-low current, both start-ups, jitter estimate)
# and the loop at tt on the typical best code. `make plots` draws doc/plot_*.png from them and
# from a sign-off run's hold bench (HOLD_RUN).
SHEET_CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_cold
HOLD_RUN ?= build/signoff/sylrosc

datasheet: layout venv
	rm -rf build/datasheet; mkdir -p build/datasheet
	signoff sim datasheet/sylrosc.toml sheet --corner $(SHEET_CORNERS) --samples 0 -j 5 \
	  --out build/datasheet/sheet > build/datasheet/sheet.log 2>&1 || { tail -20 build/datasheet/sheet.log >&2; exit 1; }
	signoff sim datasheet/sylrosc.toml loop --corner tt --at code=34 --samples 0 \
	  --out build/datasheet/loop > build/datasheet/loop.log 2>&1 || { tail -20 build/datasheet/loop.log >&2; exit 1; }
	grep -hE "^(sheet|loop) " build/datasheet/sheet.log build/datasheet/loop.log

# matplotlib only for the plots: CI draws none
plots: venv
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib==3.10.3
	$(PYTHON) -m sylrosc.plots --sheet build/datasheet/sheet --loop build/datasheet/loop --hold $(HOLD_RUN) --out doc

# the supply-event plot alone, from a sign-off run's start-up at tt, code 63
.PHONY: plot-events
plot-events: venv
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib==3.10.3
	$(PYTHON) -m sylrosc.plots --hold $(HOLD_RUN) --events-only --out doc

# pytest's exit 5 (no test collected) is a failure here too: the suite must run
pytest: venv
	@$(PYTHON) -m pytest -q tests; rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "make: pytest collected no test" >&2; exit 1; fi; exit $$rc

# every configuration in signoff/, drawn blocks first; a FAIL or ERROR in any fails the target
CONFIGS := signoff/sylrosc_ring.toml signoff/sylrosc_ls.toml signoff/sylrosc.toml
JOBS ?= $(shell nproc)

signoff: venv layout model
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; \
	  signoff run $$c -j $(JOBS) || rc=1; done; exit $$rc

test: pytest signoff

clean:
	rm -rf build

# the Verilog-A model, compiled for ngspice's OSDI; the model bench and the boot bench load it
.PHONY: model
model: build/model/sylrosc.osdi

build/model/sylrosc.osdi: model/sylrosc.va
	@command -v openvaf >/dev/null 2>&1 || { echo "make model: openvaf is not on PATH" >&2; exit 1; }
	@mkdir -p build/model
	openvaf model/sylrosc.va -o $@

# Trim logic: the RTL bench and its reset test in Icarus, and the logic through the stock
# OpenROAD flow (sky130hd, two cores) in build/flow, with its slack and violations when routed
.PHONY: rtl flow

rtl: venv
	$(PYTHON) -m sylrosc.rtl --out build/rtl

flow: venv
	$(PYTHON) -m sylrosc.flow --out build/flow
