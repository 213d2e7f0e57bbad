PYTHON ?= python3
CONFIG := signoff/orcvi.toml

.PHONY: all build setup test tap pytest sim layout crossings flow logic trim-codes model-coverage trim-yield clean

all: build

build: build/tap/orcvi_tap.vvp

build/tap/orcvi_tap.vvp: rtl/orcvi_tap.sv tests/build_tap_cosim.sh
	sh tests/build_tap_cosim.sh

# pytest is the only package the tests add to a fresh machine's Python.
setup:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest

test: setup tap pytest

tap:
	tests/run_tap.sh

pytest: setup
	$(PYTHON) -m pytest -q tests

sim: setup build layout
	signoff run $(CONFIG)

layout:
	"$${PYTHON_EXE:-python3}" layout/leaves.py

# Verilator bench of orcvi_tap around the model, and its Icarus reset test, in build/logic
logic:
	$(PYTHON) benches/logic.py
	$(PYTHON) benches/logic_reset.py

# OpenROAD flow of orcvi_tap, run in build/flow
flow:
	$(PYTHON) benches/flow.py

# Outside CI: each block's shortest bench at the crossings of the ranges
crossings: setup layout
	signoff run tests/crossings.toml --out build/signoff/crossings

# Outside CI: every trim code at tt, ss_cold and ff_hot on the whole macro, and its record
TRIM_CODES := signoff run tests/longsweep.toml --out build/signoff/longsweep -j 3

trim-codes: layout
	$(TRIM_CODES); status=$$?; \
	$(PYTHON) tools/record_trim_codes.py build/signoff/longsweep "$(TRIM_CODES)" && exit $$status

# Outside CI: the model against the transistors over the input, temperature, supply and trim code at tt
model-coverage: setup layout
	mkdir -p build/signoff
	$(PYTHON) tools/tree.py > build/signoff/coverage.tree
	signoff run tests/coverage.toml --out build/signoff/coverage
	$(PYTHON) tools/record_coverage.py build/signoff/coverage doc/records/model_coverage.rst

# Outside CI: 1,000 model dies trimmed, from the model parameters and mismatch spread of `make sim`
trim-yield:
	$(PYTHON) tools/trim_yield.py build/signoff/orcvi --dies 1000 --record doc/records/trim_yield.rst

clean:
	rm -rf build
