# closedloop-cg-lna
PYTHON ?= python3
PYTHON_EXE ?= python3
JOBS ?= $(shell nproc)
BENCHES = ac noise sp startup dc supply function loop trim
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tables sizing bench sweep crossings twotone test layout layout-png signoff pending lock clean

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

# every bench at the typical corner with the core extracted, mismatch rows left out
bench: layout
	signoff sim signoff/lna.toml $(BENCHES) --corner tt --samples 0

# matched design points over the gm boost, into doc/design_sweep.md
sweep:
	$(PYTHON) -m sweep.sweep

# the crossings that CI leaves out, every bench once at each (results in doc/crossings.md)
crossings: layout
	@for corner in ff_hot_low_lowres ss_cold_lowres ss_hot_lowres ff_cold_highres ff_hot_highres; do \
		signoff sim bench/crossings.toml $(BENCHES) --corner $$corner --samples 0 || exit 1; done

# two-tone IIP3 on transistors beside the model's, into doc/twotone.md
# Each corner gets its own folder, run after the other, so that the first's values survive.
TWOTONE_CORNERS = tt ss_hot
twotone: layout
	@for corner in $(TWOTONE_CORNERS); do \
		signoff sim bench/twotone.toml twotone model --corner $$corner --samples 0 -j 2 \
			--out build/twotone/$$corner || exit 1; done
	$(PYTHON) -m measure.twotone_table $(addprefix build/twotone/,$(TWOTONE_CORNERS))

test: setup
	$(PYTHON) -m pytest -q tests

# the drawn core; Magic exits 0 on a script error, so the GDS itself is the test
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@mkdir -p build/layout
	@rm -f build/layout/lna_core.gds
	LAYOUT_DIR=build/layout $(MAGIC) layout/lna_core.tcl > build/layout/lna_core.log 2>&1
	@test -s build/layout/lna_core.gds || { tail -5 build/layout/lna_core.log; exit 1; }

# the committed picture of the core, generated from the GDS
layout-png: layout
	$(PYTHON_EXE) layout/lna_core_png.py build/layout/lna_core.gds doc/lna_core_layout.png \
		$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# the project's sign-off: every configuration, whole; signoff/core.toml reads the built layout
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

# the locked limits against the project's copy
lock:
	signoff lock

clean:
	rm -rf build
