PYTHON ?= python3
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
BLOCK := tests/cases/block
FLOW_WORK := build/flow

.PHONY: install demo check test extract models signoff pending bench block clean

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

demo: install
	isocross run --corner tt_025C_1v80

test:
	$(PYTHON) -m pytest -q -rf

extract:
	isocross extract --corner all

models: extract
	isocross fit --corner all
	isocross reduce --corner all

signoff:
	signoff run signoff/isocross.toml

pending:
	@echo "pending list (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

bench:
	$(PYTHON) bench/estimate.py

check: install test models signoff pending bench

block:
	mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  FLOW_DIR=$(CURDIR)/flow WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$$(nproc)
	$(PYTHON) -m isocross.blockcopy $(FLOW_WORK)/results/sky130hd/xtblock/base $(BLOCK)

clean:
	rm -rf build
