PYTHON ?= python3
WORKERS ?= 8

.PHONY: all gmid size size-smoke test signoff wake clean

all: test

gmid:
	$(PYTHON) -m pandrop.gmid --out build/gmid

size:
	$(PYTHON) -m pandrop.size --workers $(WORKERS) --population 16 --generations 100 --seed 1 --record runs/sizing

size-smoke:
	$(PYTHON) -m pandrop.size --workers $(WORKERS) --population 8 --generations 2 --seed 1 --record build/sizing-smoke

test:
	$(PYTHON) -m pytest -q tests

wake:
	signoff sim signoff/pandrop.toml wake --corner tt

signoff:
	signoff run signoff/pandrop.toml

clean:
	rm -rf build
