# CO-SIMULATED SEQUENCER
COSIM_DIR     := build/cosim
COSIM_TOP     := alcove_seq_cosim
COSIM_SOURCES := rtl/alcove_seq_cosim.sv rtl/alcove_seq.sv
COSIM_LIBRARY := $(COSIM_DIR)/$(COSIM_TOP).so
COSIM_WORK    := $(COSIM_DIR)/work

.PHONY: cosim
cosim: $(COSIM_LIBRARY)

# vlnggen names the library after its first argument ending in .v, so the top
# is linked in under that name. It runs in an empty folder of its own because
# stray header files beside it would be compiled in. It exits 0 on failure too,
# so the library is tested for.
$(COSIM_LIBRARY): $(COSIM_SOURCES) mk/cosim.mk
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	ln -s $(abspath rtl/$(COSIM_TOP).sv) $(COSIM_WORK)/$(COSIM_TOP).v
	cd $(COSIM_WORK) && ngspice vlnggen -- -Wall --top-module $(COSIM_TOP) \
		--build-jobs 1 $(COSIM_TOP).v $(abspath $(filter-out rtl/$(COSIM_TOP).sv,$(COSIM_SOURCES))) \
		< /dev/null
	test -f $(COSIM_WORK)/$(COSIM_TOP).so
	cp $(COSIM_WORK)/$(COSIM_TOP).so $@
