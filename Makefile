PYTHON  ?= python3

CONFIG  := signoff/alcove.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

include mk/cosim.mk

.PHONY: all sim seq test pytest signoff layout plot datasheet trim crossings flow pending clean

all: cosim layout

# MAIN JOB AT TYPICAL
# The mismatch samples of rin belong to the full run (make test).
sim: cosim
	signoff sim $(CONFIG) chain --corner $(CORNER)
	signoff sim $(CONFIG) rin --corner $(CORNER) --samples 0

# SEQUENCER TESTBENCH AND RESET TEST
seq:
	$(PYTHON) tools/seq_rtl.py

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, each to its own verdict
signoff: cosim layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# DRAWN ARRAY
layout: build/gds/alcove_array.gds

build/gds/alcove_array.gds: layout/alcove_array.py
	mkdir -p build/gds
	$(PYTHON) layout/alcove_array.py $@

plot: build/gds/alcove_array.gds
	$(PYTHON) layout/plot.py $< doc/array_layout.png

# DATASHEET CURVES
# from the spec folder of a whole signoff run of signoff/alcove.toml; LABEL names that run
RUN   ?= build/signoff/alcove/spec
LABEL ?= $(RUN)
datasheet:
	$(PYTHON) tools/datasheet_plots.py $(RUN) --out doc --label "$(LABEL)"

# TRIM SEARCH
# One rin transient a code at typical, in parallel; writes circuits/trim_code.inc.
trim: cosim
	$(PYTHON) tools/trim.py --config $(CONFIG) --corner tt

# CROSSINGS
# Each block's shortest bench once at every crossing, and the mismatch runs;
# writes doc/crossings.rst, failures included.
crossings: cosim
	$(PYTHON) tools/crossings.py

# SEQUENCER FLOW
# The kit's stock OpenROAD flow on two threads, then the slack at slow and
# fast. It works in build/seq_flow.
flow:
	$(PYTHON) tools/seq_flow.py

pending:
	@cat signoff/pending

clean:
	rm -rf build
