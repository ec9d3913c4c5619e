PYTHON ?= python3
CONFIG := signoff/klobiquad.toml

.PHONY: all deps tables test signoff check demo dr plots clean

all: tables

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

tables:
	$(PYTHON) tables/build.py --out build/tables

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: deps tables test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

demo: deps
	signoff sim $(CONFIG) func --corner tt

dr: deps
	signoff sim $(CONFIG) dr_est_2m --corner tt
	signoff sim $(CONFIG) dr_est_20m --corner tt

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build spec
