# SEQUENCER FLOW
FLOW_GDS := build/flow/results/sky130hd/rt_sequencer/base/6_final.gds

.PHONY: flow flow-plot
flow:
	$(PYTHON) flow/run_flow.py

$(FLOW_GDS): rtl/rt_sequencer.sv flow/config.mk flow/rt_sequencer.sdc flow/run_flow.py
	$(PYTHON) flow/run_flow.py

flow-plot: $(FLOW_GDS)
	$(LAYOUT_PYTHON) doc/flow_plot.py $< doc/rt_sequencer_routed.png
