PYTHON ?= python3
CONFIG := signoff/orcvi.toml

.PHONY: all build setup test tap pytest sim layout crossings clean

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
	"$${PYTHON_EXE:-python3}" layout/orcvi_vi.py

# Outside CI: each block's shortest bench at the crossings of the ranges
crossings: setup layout
	signoff run tests/crossings.toml --out build/signoff/crossings

clean:
	rm -rf build
