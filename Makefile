VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER := tt_025C_1v80
EXTRACTED := build/extracted.stamp
REDUCED := build/reduced.stamp
BLOCK := tests/cases/block
XTPAIR := tests/cases/xtpair
XTHIER := tests/cases/xthier
FLOW_WORK := build/flow

.PHONY: install demo check lint test run extract fit reduce pins userblock signoff pending report benchmark block xtpair xthier clean

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

demo: install
	$(PYTHON) -m isocross run --corner $(CORNER)

# the block's extraction at every corner, which the tests read
extract: $(EXTRACTED)

$(EXTRACTED): $(VENV)/installed $(BLOCK)/xtblock.gds $(BLOCK)/xtblock.def tcl/extract.tcl \
  isocross/extraction/magic.py isocross/extraction/network.py isocross/extraction/routes.py \
  isocross/extraction/tech.py isocross/block/odb_dump.py
	$(PYTHON) -m isocross extract --corner all
	touch $@

# the layer and acyclic contracts of pyproject.toml
lint: install
	$(VENV)/bin/lint-imports

# the tests read the extraction and the reduced SPEF of every corner
test: install $(REDUCED)
	$(PYTHON) -m pytest -q -rfE

# refits the committed thresholds in isocross/reduction.toml; run after the extraction changes
fit: $(EXTRACTED)
	$(PYTHON) -m isocross fit --corner all

reduce: $(REDUCED)

$(REDUCED): $(EXTRACTED) isocross/reduction.toml isocross/reduction/reduce.py isocross/reduction/spef.py
	$(PYTHON) -m isocross reduce --corner all
	touch $@

pins: $(REDUCED)
	$(PYTHON) -m isocross pins --corner $(CORNER) --spef build/$(CORNER)/block.spef

run: install
	$(PYTHON) -m isocross run --corner $(CORNER)

# isocross run on the hierarchical block as a user runs it, with two trials a family; it fails unless every victim
# has a measured row or a reason
userblock: install
	@start=$$(date +%s); \
	$(PYTHON) -m isocross --block $(XTHIER) run --corner $(CORNER) --trials 2; status=$$?; \
	echo "userblock: isocross run on $(XTHIER) took $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status

# the pending list is printed whatever the verdict
signoff:
	signoff run signoff/isocross.toml; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "pending list (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

# per-victim table, error histograms and missed nets from the results that the benches wrote
report: install
	$(PYTHON) -m isocross report

# each bench at tt: its ngspice processes, transient runs and core-seconds
benchmark: install
	$(PYTHON) bench/benchmark.py

# the extraction and reduction run again as they do in CI. The report and the benchmark run after
# signoff, whatever its verdict, and the benchmark reads signoff's bench folders without running them again.
check:
	rm -f $(EXTRACTED) $(REDUCED)
	$(MAKE) --no-print-directory install
	$(MAKE) --no-print-directory lint
	$(MAKE) --no-print-directory extract
	$(MAKE) --no-print-directory reduce
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory pins
	$(MAKE) --no-print-directory userblock
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory report || status=$$(( status ? status : $$? )); \
	$(PYTHON) bench/benchmark.py --from-signoff || status=$$(( status ? status : $$? )); \
	exit $$status

block: install
	mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  FLOW_DIR=$(CURDIR)/flow WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$$(nproc)
	$(PYTHON) -m isocross.block.copy $(FLOW_WORK)/results/sky130hd/xtblock/base $(BLOCK)

# the second block, on which the tests run isocross --block
xtpair: install
	mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/xtpair/config.mk \
	  FLOW_DIR=$(CURDIR)/flow/xtpair WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$$(nproc)
	$(PYTHON) -m isocross.block.copy $(FLOW_WORK)/results/sky130hd/xtpair/base $(XTPAIR)

# the hierarchical block with a clock tree, on which CI runs isocross --block
xthier: install
	mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/xthier/config.mk \
	  FLOW_DIR=$(CURDIR)/flow/xthier WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$$(nproc)
	$(PYTHON) -m isocross.block.copy $(FLOW_WORK)/results/sky130hd/xthier/base $(XTHIER)

clean:
	rm -rf build
