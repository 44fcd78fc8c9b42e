PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rotatingtap.toml

.PHONY: all test filter-tt model-sweep clean
all: cosim layout

include rtl/Makefile.inc
include layout/Makefile.inc
include crossings/Makefile.inc
include flow/Makefile.inc

# The drawn blocks' configurations take minutes and run beside the filter's; their output follows once all end,
# and any one failing fails the target.
BLOCK_CONFIGS := $(filter-out $(CONFIG),$(wildcard signoff/*.toml))
BLOCK_CONFIGS := $(filter-out %.limits.toml,$(BLOCK_CONFIGS))
test: all
	$(PYTHON) -m pytest -q
	@mkdir -p build
	@pids=""; for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > build/signoff_$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	filter=0; $(SIGNOFF) run $(CONFIG) || filter=$$?; \
	blocks=0; for pid in $$pids; do wait $$pid || blocks=1; done; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); echo "$(SIGNOFF) run $$config"; cat build/signoff_$$name.log; \
	done; \
	test $$filter -eq 0 && test $$blocks -eq 0
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# One full-record fast-mode run at the typical corner's own supply and temperature: without them, signoff sim
# also runs the short record and the rows that set vdd and temp for the hot low-supply crossing.
filter-tt: all
	$(SIGNOFF) sim $(CONFIG) filter --corner tt --at record=0 --at lp=0 --at vdd=1.8 --at temp=27 --samples 0

# Full response and a 1024-sample THD on the model, with the block figures of a model bench run at tt.
MODEL_RUN := build/model_tt
model-sweep: all
	rm -rf $(MODEL_RUN)
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out $(MODEL_RUN)
	$(PYTHON) doc/model_sweep.py $(MODEL_RUN)/spec/model/tt/model_params.txt doc

clean:
	rm -rf build
