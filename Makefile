PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise dc prbs loop drop_loop tia_loop startup psr balance

.PHONY: test unit signoff typical budget prbs clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

typical:
	@for bench in $(BENCHES); do signoff sim signoff/sumrix.toml $$bench --corner tt || exit 1; done

budget:
	$(PYTHON) -m model.budget --corner ss_cold
	$(PYTHON) -m model.budget --corner tt

prbs: benches/prbs7_current.inc

benches/prbs7_current.inc: benches/gen_prbs7.py
	$(PYTHON) benches/gen_prbs7.py $@

clean:
	rm -rf build
