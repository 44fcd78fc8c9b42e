# DRAWN LAYOUT
# klayout.db comes with PYTHON_EXE on these machines; python3 serves where it has the module too.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN := rt_array rt_sampler rt_ota

.PHONY: layout layout-plot
layout: $(DRAWN:%=build/gds/%.gds)

# The transistors come from Magic's kit generators, which need PDK_ROOT.
build/gds/%.gds: layout/%.py
	mkdir -p $(dir $@)
	$(LAYOUT_PYTHON) layout/$*.py $@

layout-plot: $(DRAWN:%=build/gds/%.gds)
	for cell in $(DRAWN); do $(LAYOUT_PYTHON) doc/layout_plot.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done
