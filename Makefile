# -----------------------------------------------------------------------------
# Makefile   Bedeye benches, lane, tests and sign-off
# -----------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
CORNERS ?= tt ss ff
BENCHES := $(filter-out model_% offset_%,$(basename $(notdir $(wildcard bench/*.sp))))

.PHONY: setup lane test unit model rtl-lint reset cells logic-bench offset phase-eyes hier generated signoff bench benches plots crossed clean clock-table case-figures

# ---- setup and the main job
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

CODES ?= model

lane: generated model
	$(PYTHON) scripts/lane.py $(CORNER) --codes $(CODES)

# ---- tests: own measurements, then sign-off of every configuration
test: unit generated signoff

unit: model
	$(MAKE) -C model test
	$(PYTHON) -m pytest -q tests --ignore=tests/test_model.py

# ---- training logic and the link model around it
model:
	$(MAKE) -C model

rtl-lint:
	$(MAKE) -C rtl lint

reset:
	$(MAKE) -s -C rtl reset

cells:
	$(MAKE) -C rtl cells

logic-bench: model
	$(MAKE) -s -C model logic-bench

offset: generated
	$(PYTHON) scripts/offset.py $(CORNER)

# ---- rx_bit's four phase eyes on the same patterns, run by hand
phase-eyes: generated
	$(PYTHON) scripts/phase_eyes.py $(CORNER)

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# ---- generated netlists must match their generators
hier:
	$(PYTHON) lane/hier.py

generated:
	$(PYTHON) lane/hier.py
	$(PYTHON) channel/gen_ladder.py
	$(PYTHON) bench/gen_model_phase.py
	$(PYTHON) bench/gen_offset_bus.py
	git diff --exit-code -- lane/rx_bit.sp lane/lane_top.sp channel/package.sp bench/model_phase.sp \
	  bench/model_phase_nominal.sp bench/offset_bus.sp

# ---- block benches, one deck at one corner or all at three
bench:
	$(PYTHON) scripts/spicerun.py bench/$(B).sp $(CORNER)

benches:
	@failed=""; for deck in $(BENCHES); do for corner in $(CORNERS); do \
	  echo "== $$deck $$corner"; \
	  $(PYTHON) scripts/spicerun.py bench/$$deck.sp $$corner || failed="$$failed $$deck/$$corner"; \
	done; done; \
	if [ -n "$$failed" ]; then echo "FAILED:$$failed"; exit 1; fi

# ---- crossed corners, run by hand and recorded in doc/failures.md
CROSSINGS := "ss temp=0" "ff vdd=0.665 temp=100" "ss rscale=1.15 cscale=0.85" "ff rscale=0.85 cscale=1.15"

crossed:
	@failed=""; for deck in $(BENCHES); do for cross in $(CROSSINGS); do \
	  echo "== $$deck $$cross"; \
	  $(PYTHON) scripts/spicerun.py bench/$$deck.sp $$cross || failed="$$failed $$deck/$$(echo $$cross | tr ' =' '_-')"; \
	done; done; \
	if [ -n "$$failed" ]; then echo "FAILED:$$failed"; exit 1; fi

plots:
	$(PYTHON) channel/plot_channel.py

clean:
	rm -rf build

# ---- clock table: the clock path's mismatch, jitter and aperture decks at every
# corner with single and doubled wires, outside CI (12 to 18 CPU minutes a corner,
# the six run side by side)
clock-table:
	mkdir -p build/run
	pids=""; for c in tt ss ff; do for w in 1 2; do \
	  $(PYTHON) scripts/model.py --characterise --figures-only --rundir build/run/clock/$$c-w$$w \
	    $$c wire_scale=$$w > build/run/clock-$$c-w$$w.log 2>&1 & pids="$$pids $$!"; done; done; \
	status=0; for p in $$pids; do wait $$p || status=1; done; exit $$status

# ---- the logic bench's measured figures: the model bench's figures file at each
# corner, outside CI (about 3 CPU minutes a corner, the three side by side), after
# make clock-table when the clock path has changed
case-figures:
	$(PYTHON) scripts/case_figures.py $(CORNERS)
