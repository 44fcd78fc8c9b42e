PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rotatingtap.toml
ARRAY_CONFIG := signoff/rt_array.toml

.PHONY: all test filter-tt clean
all: cosim layout

include rtl/Makefile.inc
include layout/Makefile.inc
include crossings/Makefile.inc

test: all
	$(PYTHON) -m pytest -q
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(ARRAY_CONFIG)
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

filter-tt: all
	$(SIGNOFF) sim $(CONFIG) filter --corner tt --at lp=0 --samples 0

clean:
	rm -rf build
