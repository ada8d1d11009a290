# closedloop-cg-lna
PYTHON ?= python3
PYTHON_EXE ?= python3
JOBS ?= $(shell nproc)
BENCHES = ac noise sp startup dc supply function loop trim powerdown model
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tables sizing bench sweep compare noise-budget chokes crossings twotone test layout layout-png floorplan floorplan-check plots modes signoff pending lock clean

all: tables test

# Python test runner, the one package the project adds to the machine
setup:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet pytest

# gm/ID tables of nfet_01v8, nfet_01v8_lvt and pfet_01v8 at the locked corners
tables:
	$(PYTHON) -m sizing.gmid --out build/gmid --jobs $(JOBS)

# first-cut sizes beside the kept point of the netlists, and the gm boost table
sizing: tables
	$(PYTHON) -m sizing.size build/gmid

# every bench at the typical corner with the core extracted, mismatch rows left out
bench: layout
	signoff sim signoff/lna.toml $(BENCHES) --corner tt --samples 0

# matched design points over the gm boost, into doc/design_sweep.md
sweep:
	$(PYTHON) -m sweep.sweep

# the amplifier beside the plain cross-coupled stage and itself without Cf, into doc/comparison.md
compare:
	$(PYTHON) -m sweep.compare

# Each block's share of the noise at the four corners, beside the model, into doc/noise_budget.md.
# The split inside lna_sf comes from a second run with every block as its schematic.
noise-budget: layout
	signoff sim bench/budget.toml budget noise model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/budget
	signoff sim bench/budget.toml budget budget_split --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --schematic --out build/budget_schematic
	$(PYTHON) -m measure.budget --table build/budget/spec/values.csv build/budget_schematic/spec/values.csv doc/noise_budget.md \
		--drawn $(LAYOUTS)

# noise figure, match and gain against the bench's source choke (60 nH in every other run)
chokes: layout
	signoff sim signoff/lna.toml noise sp ac --corner tt,ss_hot --samples 0 --at choke_l=15n,30n,60n,120n --out build/chokes

# The crossings and the two-tone corners each run into their own --out folder, two at a time on
# one core each, so no two runs share a build folder. A missed row makes signoff sim exit 1, so
# that status is ignored and the page records the miss. A run that failed leaves no figure, and the
# page's generator stops on that. Each folder is removed first, because signoff leaves the old one
# in place when it can't start.

# the crossings that CI leaves out, every bench once at each, into doc/crossings.md
CROSSINGS = ff_hot_low_lowres ss_cold_lowres ss_hot_lowres ff_cold_highres ff_hot_highres
crossings: layout
	@$(MAKE) --no-print-directory -j 2 -O $(addprefix crossing-,$(CROSSINGS))
	$(PYTHON) -m measure.crossings_table $(addprefix build/crossings/,$(CROSSINGS))

crossing-%:
	@rm -rf build/crossings/$*
	-signoff sim bench/crossings.toml $(BENCHES) --corner $* --samples 0 -j 1 --out build/crossings/$*

# two-tone IIP3 on transistors beside the model's, into doc/twotone.md
TWOTONE_CORNERS = tt ss_hot ss_cold ff_cold
twotone: layout
	@$(MAKE) --no-print-directory -j 2 -O $(addprefix twotone-,$(TWOTONE_CORNERS))
	$(PYTHON) -m measure.twotone_table $(addprefix build/twotone/,$(TWOTONE_CORNERS))

twotone-%:
	@rm -rf build/twotone/$*
	-signoff sim bench/twotone.toml twotone model --corner $* --samples 0 -j 1 --out build/twotone/$*

# the mode changes of en, each run once (results in the datasheet's power-down section)
modes: layout
	@rm -rf build/modes
	signoff sim bench/modes.toml modes_ramp modes_pulse --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 --out build/modes/corners
	signoff sim bench/modes.toml modes_toggle --corner ss_cold --samples 0 -j 1 --out build/modes/toggle

test: setup
	$(PYTHON) -m pytest -q tests

# The drawn blocks, one script each. Magic exits 0 on a script error, so the GDS itself is the test.
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS = lna_core lna_cross lna_sf lna_bias
layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUTS); do \
		rm -f build/layout/$$cell.gds; \
		echo "LAYOUT_DIR=build/layout magic layout/$$cell.tcl"; \
		LAYOUT_DIR=build/layout $(MAGIC) layout/$$cell.tcl > build/layout/$$cell.log 2>&1; \
		test -s build/layout/$$cell.gds || { tail -5 build/layout/$$cell.log; exit 1; }; \
	done

# the committed pictures of the core, of lna_bias and of the placed blocks, generated from the GDS and
# the floorplan
LYP = $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
layout-png: layout
	$(PYTHON_EXE) layout/block_png.py build/layout/lna_core.gds doc/lna_core_layout.png $(LYP)
	$(PYTHON_EXE) layout/block_png.py build/layout/lna_bias.gds doc/lna_bias_layout.png $(LYP) 600 1400
	$(PYTHON_EXE) layout/floorplan_png.py layout/floorplan.toml doc/lna_floorplan.png $(LYP)

# the wiring between blocks, into netlist/lna_parasitics.spice (generated, committed)
floorplan: layout
	$(PYTHON_EXE) layout/floorplan.py layout/floorplan.toml --out netlist/lna_parasitics.spice

# the committed parasitic file must equal a fresh generation
floorplan-check: layout
	@mkdir -p build/floorplan
	$(PYTHON_EXE) layout/floorplan.py layout/floorplan.toml --out build/floorplan/lna_parasitics.spice
	diff -u netlist/lna_parasitics.spice build/floorplan/lna_parasitics.spice

# The datasheet's plots are generated files (doc/lna_gain_nf_s11.png, lna_stability.png,
# lna_startup.png, lna_trim.png and lna_powerdown.png), drawn from one run of the benches at the four corners and
# committed after it. The layout's pictures are reused, and drawn only when one is missing.
PLOTS_RUN = build/plots/run
plots: layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet matplotlib
	signoff sim signoff/lna.toml ac noise sp startup trim powerdown --samples 0 -j 2 --out $(PLOTS_RUN)
	$(PYTHON) -m plots.draw $(PLOTS_RUN) doc
	@test -s doc/lna_core_layout.png -a -s doc/lna_bias_layout.png -a -s doc/lna_floorplan.png || $(MAKE) layout-png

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
