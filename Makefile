PYTHON  ?= python3
CONFIG  := signoff/alcove.toml
CORNER  ?= tt

include mk/cosim.mk

.PHONY: all sim test pytest signoff trim pending clean

all: cosim

# MAIN JOB AT TYPICAL
# The mismatch samples of rin belong to the full run (make test).
sim: cosim
	signoff sim $(CONFIG) chain --corner $(CORNER)
	signoff sim $(CONFIG) rin --corner $(CORNER) --samples 0

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run $(CONFIG)

# TRIM SEARCH
# One rin transient a code at typical, in parallel; writes circuits/trim_code.inc.
trim: cosim
	$(PYTHON) tools/trim.py --config $(CONFIG) --corner tt

pending:
	@cat signoff/pending

clean:
	rm -rf build
