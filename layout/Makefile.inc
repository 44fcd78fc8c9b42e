# DRAWN LAYOUT
# klayout.db comes with PYTHON_EXE on these machines; python3 serves where it has the module too.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-plot
layout: build/gds/rt_array.gds

build/gds/rt_array.gds: layout/rt_array.py
	mkdir -p $(dir $@)
	$(LAYOUT_PYTHON) layout/rt_array.py $@

layout-plot: build/gds/rt_array.gds
	$(LAYOUT_PYTHON) doc/layout_plot.py $< doc/rt_array_layout.png
