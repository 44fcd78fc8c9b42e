# DRAWN LAYOUT
# klayout.db comes with PYTHON_EXE on these machines; python3 serves where it has the module too.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-plot
layout: build/gds/rt_array.gds build/gds/rt_sampler.gds

build/gds/rt_array.gds: layout/rt_array.py
	mkdir -p $(dir $@)
	$(LAYOUT_PYTHON) layout/rt_array.py $@

# The transistors come from Magic's kit generators, which need PDK_ROOT.
build/gds/rt_sampler.gds: layout/rt_sampler.py
	mkdir -p $(dir $@)
	$(LAYOUT_PYTHON) layout/rt_sampler.py $@

layout-plot: build/gds/rt_array.gds build/gds/rt_sampler.gds
	$(LAYOUT_PYTHON) doc/layout_plot.py build/gds/rt_array.gds doc/rt_array_layout.png
	$(LAYOUT_PYTHON) doc/layout_plot.py build/gds/rt_sampler.gds doc/rt_sampler_layout.png
