# dualgain build, main job and tests

PYTHON ?= python3
CONFIGS := $(filter-out signoff/%.limits.toml,$(wildcard signoff/*.toml))

include mk/rtl.mk
include mk/gmid.mk
include mk/layout.mk

.PHONY: all deps frame test pytest signoff pending clean

all: rtl gmid layout

# install what the scripts and tests import, and patch for the planted faults
deps:
	@command -v patch >/dev/null || { apt-get update -q && apt-get install -y -q patch; }
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib gdstk

# one frame at tt, both CDS outputs and a plot
frame: deps rtl
	signoff sim signoff/dualgain.toml frame --corner tt
	$(PYTHON) -m dualgain.plot build/signoff/dualgain.sim.frame/spec/frame/tt/frame.txt build/frame.png

test: deps all pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; status=$$?; \
	  cat build/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	  [ $$status -eq 0 ] || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
