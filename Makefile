PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rotatingtap.toml
ARRAY_CONFIG := signoff/rt_array.toml

.PHONY: all test filter-tt clean
all: cosim layout

include rtl/Makefile.inc
include layout/Makefile.inc
include crossings/Makefile.inc
include flow/Makefile.inc

test: all
	$(PYTHON) -m pytest -q
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(ARRAY_CONFIG)
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# One fast-mode run at the typical corner's own supply and temperature: without them, signoff sim also runs
# the rows that set vdd and temp for the hot low-supply crossing.
filter-tt: all
	$(SIGNOFF) sim $(CONFIG) filter --corner tt --at lp=0 --at vdd=1.8 --at temp=27 --samples 0

clean:
	rm -rf build
