SHELL := /bin/bash
PYTHON ?= python3
export TMPDIR := /tmp

.PHONY: all
all: sequencer

include $(wildcard mk/*.mk)

# SET-UP
build/.setup: pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -e '.[test]'
	@touch $@

.PHONY: setup test cycle
setup: build/.setup

# TESTS
test: setup
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic-bench

# MAIN JOB
# One sample cycle pair of the whole macro at the typical corner, decoded.
cycle: setup sequencer layout cosim
	signoff sim signoff/binwell.toml cycle --corner typical
