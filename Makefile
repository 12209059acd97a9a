# dualgain build, main job and tests

PYTHON ?= python3
CONFIGS := $(filter-out signoff/%.limits.toml,$(wildcard signoff/*.toml))

include mk/rtl.mk
include mk/gmid.mk
include mk/layout.mk
include mk/crossings.mk
include mk/offset.mk
include mk/seq.mk
include mk/datasheet.mk
include mk/model.mk
include mk/lg_slope.mk

.PHONY: all deps frame test pytest signoff pending clean

all: rtl gmid layout

# install what the scripts and tests import, and patch for the planted faults
deps:
	@command -v patch >/dev/null || { apt-get update -q && apt-get install -y -q patch; }
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib gdstk

# one frame at tt, both CDS outputs and a plot
frame: deps rtl layout
	signoff sim signoff/dualgain.toml frame --corner tt
	$(PYTHON) -m dualgain.plot build/signoff/dualgain.sim.frame/spec/frame/tt/frame.txt build/frame.png

test: deps all pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Run the configurations side by side, then print each log whole.
signoff: rtl layout
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  ( signoff run $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/$$name.signoff.log; \
	  tail -n 1 build/$$name.signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	  [ "$$(cat build/$$name.signoff.status)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
