PYTHON ?= python3
WORKERS ?= 8

.PHONY: all check gmid layout size size-smoke test signoff pending wake crossings plots clean

all: test

# the test command of the README and of CI
check: test size-smoke layout signoff pending

layout:
	$(PYTHON) layout/core.py --out build/gds/core.gds

gmid:
	$(PYTHON) -m pandrop.gmid --out build/gmid

size:
	$(PYTHON) -m pandrop.size --workers $(WORKERS) --population 16 --generations 100 --seed 1 --record runs/sizing

size-smoke:
	$(PYTHON) -m pandrop.size --workers $(WORKERS) --population 8 --generations 2 --seed 1 --record build/sizing-smoke --workdir build/sizing-smoke/work

test:
	$(PYTHON) -m pytest -q tests

wake: layout
	signoff sim signoff/pandrop.toml wake --corner tt

# datasheet plots from fresh runs with the core extracted
plots: layout
	$(PYTHON) doc/plots.py

# block testbenches and the regulation bench at the crossings, outside CI
crossings:
	$(PYTHON) benches/blocks/crossings.py --out build/crossings --record runs/crossings

signoff:
	mkdir -p build; set -e; configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	[ -n "$$configs" ] || { echo 'no signoff configuration in signoff/' >&2; exit 1; }; \
	for config in $$configs; do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)'; \
	done

# what is not met or not built yet, with its reason
pending:
	@echo 'signoff/pending:'
	@cat signoff/pending

clean:
	rm -rf build
