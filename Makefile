PYTHON ?= python3
KLAYOUT ?= KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MODEL_RUN_DIR ?= build/model
# The spec folder of a whole signoff run of the channel, read by the budget and the datasheet
DATASHEET_SPEC ?= build/signoff/sumrix/spec
BENCHES := ac noise dc prbs loop drop_loop out_loop tia_loop startup psr balance model trim powerdown overload mode_change

.PHONY: test unit signoff typical budget design-space prbs crossings datasheet layout layout-png layout-caps dynamic-range mode-change clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# The nominal channel at tt: the mismatch rows run in `make test`
typical: layout
	@for bench in $(BENCHES); do signoff sim signoff/sumrix.toml $$bench --corner tt --samples 0 || exit 1; done

# Once-only runs at the crossings of the corner ranges, outside CI
crossings: layout
	$(PYTHON) crossings/report.py

# Model runs keep their ngspice decks and logs in one folder of their own
# The output offset's budget reads the mismatch samples of a whole signoff run of the channel
budget: $(DATASHEET_SPEC)/values.csv
	$(PYTHON) -m model.budget --built doc/budget.rst --run-dir $(MODEL_RUN_DIR) --spec $(DATASHEET_SPEC)

design-space:
	$(PYTHON) -m model.design_space --run-dir $(MODEL_RUN_DIR)

# Datasheet curves and tables, from the spec folder of signoff run unless DATASHEET_SPEC names others,
# with the design-space plot and the layout picture made anew

datasheet: design-space layout-png $(DATASHEET_SPEC)/values.csv
	$(PYTHON) -m model.datasheet $(DATASHEET_SPEC)

# The datasheet's default source is a whole signoff run of the channel, made here when it is missing
build/signoff/sumrix/spec/values.csv: | layout
	signoff run signoff/sumrix.toml

prbs: benches/prbs7_current.inc benches/prbs7_shape.inc benches/prbs7_burst.inc

benches/prbs7_current.inc: benches/gen_prbs7.py
	$(PYTHON) benches/gen_prbs7.py $@

benches/prbs7_shape.inc: benches/gen_prbs7.py
	$(PYTHON) benches/gen_prbs7.py --shape $@

benches/prbs7_burst.inc: benches/gen_prbs7.py
	$(PYTHON) benches/gen_prbs7.py --burst $@

# Overload searches outside CI, some 100 CPU minutes each; their records go to doc/
# (RANGE_FLAGS="--corners tt ss_cold --modes 0" narrows a run)
dynamic-range: layout
	$(PYTHON) -m model.dynamic_range $(RANGE_FLAGS)

mode-change: layout
	$(PYTHON) -m model.mode_sweep $(MODE_FLAGS)

layout:
	$(KLAYOUT) -r layout/core.py

layout-png: layout
	$(KLAYOUT) -r layout/png.py

layout-caps:
	signoff extract signoff/core.toml sumrix_core
	$(PYTHON) -m layout.net_caps build/extracted/sumrix_core.spice

clean:
	rm -rf build
