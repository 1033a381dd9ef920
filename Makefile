# sylrosc: trimmed 4.00 MHz clock macro on SKY130.
# make run      the trim search at a corner (default tt): code, frequency, supply current
# make predict  the characterisation at every corner: predicted f(rail), drift, ladder taps
# make ladder   writes cells/sylrosc_ladder.spice from the last prediction's rails
# make sim      one sign-off bench at one corner: make sim BENCH=trim CORNER=tt
# make test     what CI runs: pytest, then the whole sign-off run
PYTHON ?= python3
CORNER ?= tt
BENCH ?= trim
CONFIG := signoff/sylrosc.toml

.PHONY: run predict ladder sim pytest signoff test clean

run:
	$(PYTHON) -m sylrosc.trim --corner $(CORNER)

# The prediction's error, measured against the ring's transient at tt (0/27/70 C, rails 0.75-1.10 V;
# `python3 -m sylrosc.char --corner tt --temp T --rail R`, 2026-12-25): qs/ring = 1.162-1.205.
# The architecture keeps 15% until measured, then the measured error, as the range's margin.
MODEL_ERROR ?= 0.21

predict:
	$(PYTHON) -m sylrosc.predict --out build/predict --jobs 2 --model-error $(MODEL_ERROR)

# writes the ladder from the last prediction, and the trim search's start codes beside the benches
ladder:
	$(PYTHON) -m sylrosc.ladder --rails build/predict/rails.txt
	cp build/predict/codes.txt benches/predicted_codes.txt

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# pytest's exit 5 (no test collected) is a failure here too: the suite must run
pytest:
	@$(PYTHON) -m pytest -q tests; rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "make: pytest collected no test" >&2; exit 1; fi; exit $$rc

signoff:
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
