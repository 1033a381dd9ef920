# sylrosc: trimmed 4.00 MHz clock macro on SKY130.
# make run      the trim search at a corner (default tt): code, frequency, supply current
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

.PHONY: venv run extract predict ladder sim layout pictures crossings slow-settling pytest signoff test clean

run: venv
	$(PYTHON) -m sylrosc.trim --corner $(CORNER)

# Prediction error (f predicted / f macro - 1), one-sided, so the range's margin is too. Against
# the extracted ring alone (`python3 -m sylrosc.char --corner C --temp T --rail R`, 2026-12-25) it
# is +8.5 to +12.2%; the whole macro (LDO offset, level shifter's load) runs slower still: its best
# codes from the trim bench lay 1 to 3.4 codes above the prediction, about +12% (sf_cold) to +16%
# (ff_hot) (design notes, "The ladder moved up").
PREDICT_ERROR ?= 0.12 0.16

# the extracted stage and ring that the characterisation reads
extract: layout venv
	signoff extract signoff/sylrosc_ring.toml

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

# The slow-settling case (design review R5), planted in a copy of the project and run at one corner:
# the startup row must fail on it.
slow-settling: layout venv
	rm -rf build/slow_settling; mkdir -p build/slow_settling/build
	rsync -a --exclude build --exclude .git ./ build/slow_settling/
	cp -r build/layout build/slow_settling/build/
	cd build/slow_settling && patch -p1 < tests/faults/slow_settling.patch && \
	  signoff sim signoff/sylrosc.toml startup --corner sf_cold --at code=63 --samples 0

# pytest's exit 5 (no test collected) is a failure here too: the suite must run
pytest: venv
	@$(PYTHON) -m pytest -q tests; rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "make: pytest collected no test" >&2; exit 1; fi; exit $$rc

# every configuration in signoff/, drawn blocks first; a FAIL or ERROR in any fails the target
CONFIGS := signoff/sylrosc_ring.toml signoff/sylrosc_ls.toml signoff/sylrosc.toml
JOBS ?= 8

signoff: venv layout
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; \
	  signoff run $$c -j $(JOBS) || rc=1; done; exit $$rc

test: pytest signoff

clean:
	rm -rf build
