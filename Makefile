PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rotatingtap.toml
ARRAY_CONFIG := signoff/rt_array.toml

.PHONY: all test filter-tt model-sweep clean
all: cosim layout

include rtl/Makefile.inc
include layout/Makefile.inc
include crossings/Makefile.inc
include flow/Makefile.inc

# The array's configuration takes seconds and runs beside the filter's; its output follows once both end, and
# either one failing fails the target.
test: all
	$(PYTHON) -m pytest -q
	@mkdir -p build
	@$(SIGNOFF) run $(ARRAY_CONFIG) > build/signoff_rt_array.log 2>&1 & array=$$!; \
	filter=0; $(SIGNOFF) run $(CONFIG) || filter=$$?; \
	array_status=0; wait $$array || array_status=$$?; \
	echo "$(SIGNOFF) run $(ARRAY_CONFIG)"; cat build/signoff_rt_array.log; \
	test $$filter -eq 0 && test $$array_status -eq 0
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# One fast-mode run at the typical corner's own supply and temperature: without them, signoff sim also runs
# the rows that set vdd and temp for the hot low-supply crossing.
filter-tt: all
	$(SIGNOFF) sim $(CONFIG) filter --corner tt --at lp=0 --at vdd=1.8 --at temp=27 --samples 0

# Full response and a 1024-sample THD on the model, with the block figures of a model bench run at tt.
MODEL_RUN := build/model_tt
model-sweep: all
	rm -rf $(MODEL_RUN)
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out $(MODEL_RUN)
	$(PYTHON) doc/model_sweep.py $(MODEL_RUN)/spec/model/tt/model_params.txt doc

clean:
	rm -rf build
