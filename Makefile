# closedloop-cg-lna
PYTHON ?= python3
JOBS ?= $(shell nproc)
BENCHES = ac noise sp startup dc supply function loop trim
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tables sizing bench sweep test signoff pending lock clean

all: tables test

# Python test runner, the one package the project adds to the machine
setup:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet pytest

# gm/ID tables of nfet_01v8, nfet_01v8_lvt and pfet_01v8 at the locked corners
tables:
	$(PYTHON) -m sizing.gmid --out build/gmid --jobs $(JOBS)

# first-cut sizes and the gm boost table
sizing: tables
	$(PYTHON) -m sizing.size build/gmid

# every bench at the typical corner, mismatch rows left out
bench:
	signoff sim signoff/lna.toml $(BENCHES) --corner tt --samples 0

# matched design points over the gm boost, into doc/design_sweep.md
sweep:
	$(PYTHON) -m sweep.sweep

test: setup
	$(PYTHON) -m pytest -q tests

# the project's sign-off: every configuration, whole
signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

# the locked limits against the project's copy
lock:
	signoff lock

clean:
	rm -rf build
