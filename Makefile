# -----------------------------------------------------------------------------
# Makefile   Bedeye benches, lane, tests and sign-off
# -----------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
CORNERS ?= tt ss ff
BENCHES := $(basename $(notdir $(wildcard bench/*.sp)))

.PHONY: setup lane test unit hier generated signoff bench benches plots crossed clean

# ---- setup and the main job
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lane: generated
	$(PYTHON) scripts/lane.py $(CORNER)

# ---- tests: own measurements, then sign-off of every configuration
test: unit generated signoff

unit:
	$(PYTHON) -m pytest -q tests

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
	git diff --exit-code -- lane/rx_bit.sp lane/lane_top.sp channel/package.sp

# ---- block benches, one deck at one corner or all at three
bench:
	$(PYTHON) scripts/spicerun.py bench/$(B).sp $(CORNER)

benches:
	@for deck in $(BENCHES); do for corner in $(CORNERS); do \
	  echo "== $$deck $$corner"; \
	  $(PYTHON) scripts/spicerun.py bench/$$deck.sp $$corner || echo "FAILED $$deck $$corner"; \
	done; done

# ---- crossed corners, run by hand and recorded in doc/failures.md
crossed:
	@for deck in $(BENCHES); do for cross in "ss temp=0" "ff vdd=0.665" "tt rscale=0.85 cscale=1.15"; do \
	  echo "== $$deck $$cross"; \
	  $(PYTHON) scripts/spicerun.py bench/$$deck.sp $$cross || echo "FAILED $$deck $$cross"; \
	done; done

plots:
	$(PYTHON) channel/plot_channel.py

clean:
	rm -rf build
