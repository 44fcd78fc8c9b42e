# CROSSINGS
# Corners inside the specification's ranges that CI does not run. Every run has its own out folder, so
# runs can go two at a time with make -j2. A run that misses a row or fails still lets the others run,
# and the document shows what it gave.
CROSSINGS_CONFIG  := crossings/rotatingtap_crossings.toml
CROSSINGS_DIR     := build/crossings
CROSSINGS         := ss_cold_high_supply ff_hot_low_supply ss_hot_low_supply ss_low_passives ff_high_passives
HOT_LOW_SUPPLY    := ff_hot_low_supply ss_hot_low_supply
SHORT_BENCHES     := switch loop startup phases noise
CROSSINGS_DOC     := $(PYTHON) doc/crossings.py --runs $(CROSSINGS_DIR) --out doc/crossings.rst

# Each run names its crossing's own supply and temperature, as in the configuration, so the rows that set
# them for the hot low-supply point add no second run.
POINT_ss_cold_high_supply := --at vdd=1.98 --at temp=-40
POINT_ff_hot_low_supply   := --at vdd=1.62 --at temp=105
POINT_ss_hot_low_supply   := --at vdd=1.62 --at temp=105
POINT_ss_low_passives     := --at vdd=1.62 --at temp=-40
POINT_ff_high_passives    := --at vdd=1.98 --at temp=105

SHORT_RUNS        := $(addprefix crossing-short-,$(CROSSINGS))
FILTER_FAST_RUNS  := $(addprefix crossing-filter-lp0-,$(CROSSINGS))
FILTER_LP_RUNS    := $(addprefix crossing-filter-lp1-,$(CROSSINGS))
FILTER_LOW_RUNS   := $(addprefix crossing-filter-vicm_low-,$(HOT_LOW_SUPPLY))
FILTER_HIGH_RUNS  := $(addprefix crossing-filter-vicm_high-,$(HOT_LOW_SUPPLY))
FILTER_RUNS       := $(FILTER_FAST_RUNS) $(FILTER_LP_RUNS) $(FILTER_LOW_RUNS) $(FILTER_HIGH_RUNS)

.PHONY: crossings crossings-short crossings-filter crossings-doc $(SHORT_RUNS) $(FILTER_RUNS)

crossings: $(SHORT_RUNS) $(FILTER_RUNS)
	$(CROSSINGS_DOC)

crossings-short: $(SHORT_RUNS)
	$(CROSSINGS_DOC)

crossings-filter: $(FILTER_RUNS)
	$(CROSSINGS_DOC)

crossings-doc:
	$(CROSSINGS_DOC)

# run_crossing FOLDER, signoff sim arguments: the log goes beside the folder, which signoff empties
define run_crossing
	mkdir -p $(dir $(1))
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(2) -j 1 --out $(1) > $(1).log 2>&1; \
	status=$$?; tail -n 12 $(1).log; echo "$(1): signoff sim exit status $$status"
endef

$(SHORT_RUNS): crossing-short-%: cosim layout
	$(call run_crossing,$(CROSSINGS_DIR)/short/$*,$(SHORT_BENCHES) --corner $* $(POINT_$*))

$(FILTER_FAST_RUNS): crossing-filter-lp0-%: cosim layout
	$(call run_crossing,$(CROSSINGS_DIR)/filter_lp0/$*,filter --corner $* --samples 0 --at record=0 --at lp=0 $(POINT_$*))

$(FILTER_LP_RUNS): crossing-filter-lp1-%: cosim layout
	$(call run_crossing,$(CROSSINGS_DIR)/filter_lp1/$*,filter --corner $* --samples 0 --at record=0 --at lp=1 $(POINT_$*))

$(FILTER_LOW_RUNS): crossing-filter-vicm_low-%: cosim layout
	$(call run_crossing,$(CROSSINGS_DIR)/filter_vicm_low/$*,filter --corner $* --samples 0 --at record=0 --at lp=0 --at vicm_offset=-0.05 $(POINT_$*))

$(FILTER_HIGH_RUNS): crossing-filter-vicm_high-%: cosim layout
	$(call run_crossing,$(CROSSINGS_DIR)/filter_vicm_high/$*,filter --corner $* --samples 0 --at record=0 --at lp=0 --at vicm_offset=0.05 $(POINT_$*))
