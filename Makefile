PYTHON ?= python3
CONFIG := signoff/klobiquad.toml

.PHONY: all tables test signoff check demo dr clean

all: tables

tables:
	$(PYTHON) tables/build.py --out build/tables

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: tables test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

demo:
	signoff sim $(CONFIG) func --corner tt

dr:
	signoff sim $(CONFIG) dr_est_2m --corner tt
	signoff sim $(CONFIG) dr_est_20m --corner tt

clean:
	rm -rf build spec
