# SEQUENCER COSIM MODEL
COSIM_DIR     := build/cosim
COSIM_SOURCES := rtl/rt_sequencer_cosim.sv rtl/rt_sequencer.sv

.PHONY: cosim
cosim: $(COSIM_DIR)/rt_sequencer_cosim.so

# vlnggen names its library after the first source ending in .v and works in the
# current folder, so it runs in a clean folder and its .so output is renamed.
$(COSIM_DIR)/rt_sequencer_cosim.so: $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module rt_sequencer_cosim $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/.so || { tail -n 30 $(COSIM_DIR)/vlnggen.log; echo "vlnggen built no library, see $(COSIM_DIR)/vlnggen.log"; exit 1; }
	mv $(COSIM_DIR)/.so $@
