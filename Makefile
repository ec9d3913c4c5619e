PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/klobiquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps tables test rules extract signoff check demo model dr opsweep crossings mismatch plots layout clean

all: tables

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

tables:
	$(PYTHON) tables/build.py --out build/tables

test:
	$(PYTHON) -m pytest -q tests

rules: layout
	$(PYTHON) layout/rules.py build/gds/kq_core.gds kq_core

extract: layout
	signoff extract layout/extract.toml kq_core --out build/signoff/extract --to build/magic
	$(PYTHON) layout/selft.py build/magic/kq_core.spice build/extracted/kq_core.spice

signoff: extract
	set -e; for config in $(CONFIGS); do signoff run $$config; done

check: deps tables layout test rules extract signoff
	@echo "signoff/pending:"
	@cat signoff/pending

demo: deps extract
	signoff sim $(CONFIG) func --corner tt

model: deps extract
	signoff sim $(CONFIG) model --corner tt --samples 0

dr: deps extract
	signoff sim $(CONFIG) model_check_2m model_check_20m --corner tt,slow_cold,fast_hot --samples 0

opsweep: deps extract
	signoff sim $(CONFIG) opsweep --corner tt,slow_cold,fast_hot --samples 0

CROSSINGS := ss_bcs_hot,ff_wcs_cold,ff_bcs_hot_low,ss_wcs_hot,ff_bcs_cold

crossings: deps extract
	signoff sim benches/crossings.toml ac_20m ac_2m startup dac --corner $(CROSSINGS) --samples 0 --out build/crossings

MISMATCH_RANGES := 2m,20m
MISMATCH_CORNERS := tt,slow_cold,fast_hot
MISMATCH_SAMPLES := 20
comma := ,
MISMATCH_RUN = signoff sim benches/mismatch.toml $(addprefix mismatch_,$(subst $(comma), ,$(MISMATCH_RANGES))) \
	--corner $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) --out build/mismatch/runs

# the summary is written even when a run fails, and the target then fails with the run's status
mismatch: deps extract
	$(MISMATCH_RUN); status=$$?; \
	$(PYTHON) -m measure.mismatch build/mismatch/runs --ranges $(MISMATCH_RANGES) --corners $(MISMATCH_CORNERS) \
		--samples $(MISMATCH_SAMPLES) --command "$(MISMATCH_RUN)" --out build/mismatch/summary.md && exit $$status

plots:
	$(PYTHON) doc/plots.py

layout:
	$(PYTHON_EXE) layout/kq_core.py

clean:
	rm -rf build spec
