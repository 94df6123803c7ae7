VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER := tt_025C_1v80
EXTRACTED := build/extracted.stamp
REDUCED := build/reduced.stamp
BLOCK := tests/cases/block
XTPAIR := tests/cases/xtpair
FLOW_WORK := build/flow

.PHONY: install demo check test run extract fit reduce pins signoff pending report benchmark block xtpair clean

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

demo: install
	$(PYTHON) -m isocross run --corner $(CORNER)

# the block's extraction at every corner, which the tests read
extract: $(EXTRACTED)

$(EXTRACTED): $(VENV)/installed $(BLOCK)/xtblock.gds $(BLOCK)/xtblock.def tcl/extract.tcl isocross/extract.py \
  isocross/network.py isocross/layout.py isocross/odb_dump.py isocross/tech.py
	$(PYTHON) -m isocross extract --corner all
	touch $@

# the tests read the extraction and the reduced SPEF of every corner
test: install $(REDUCED)
	$(PYTHON) -m pytest -q -rfE

# refits the committed thresholds in isocross/reduction.toml; run after the extraction changes
fit: $(EXTRACTED)
	$(PYTHON) -m isocross fit --corner all

reduce: $(REDUCED)

$(REDUCED): $(EXTRACTED) isocross/reduction.toml isocross/reduce.py isocross/spef.py
	$(PYTHON) -m isocross reduce --corner all
	touch $@

pins: $(REDUCED)
	$(PYTHON) -m isocross pins --corner $(CORNER) --spef build/$(CORNER)/block.spef

run: install
	$(PYTHON) -m isocross run --corner $(CORNER)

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

# each stage before signoff is timed on its own, and the extraction and reduction run again as they do in CI.
# The report and the benchmark run after signoff, whatever its verdict, and the benchmark estimates CI on 2
# cores from the stages' times and signoff's folders.
check:
	@elapsed() { ms=$$(( ($$(date +%s%N) - $$1) / 1000000 )); printf '%d.%03d' $$((ms / 1000)) $$((ms % 1000)); }; \
	cores=$$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc); \
	rm -f $(EXTRACTED) $(REDUCED); \
	stages=""; \
	for stage in install extract reduce test pins; do \
	  start=$$(date +%s%N); \
	  $(MAKE) --no-print-directory $$stage || exit $$?; \
	  stages="$$stages --stage $$stage=$$(elapsed $$start)"; \
	done; \
	start=$$(date +%s%N); \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	spent=$$(elapsed $$start); \
	start=$$(date +%s%N); \
	$(MAKE) --no-print-directory report || status=$$(( status ? status : $$? )); \
	stages="$$stages --stage report=$$(elapsed $$start)"; \
	$(PYTHON) bench/benchmark.py --from-signoff --cores $$cores $$stages --signoff $$spent \
	  || status=$$(( status ? status : $$? )); \
	exit $$status

block: install
	mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  FLOW_DIR=$(CURDIR)/flow WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$$(nproc)
	$(PYTHON) -m isocross.blockcopy $(FLOW_WORK)/results/sky130hd/xtblock/base $(BLOCK)

# the second block, on which the tests run isocross --block
xtpair: install
	mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/xtpair/config.mk \
	  FLOW_DIR=$(CURDIR)/flow/xtpair WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=$$(nproc)
	$(PYTHON) -m isocross.blockcopy $(FLOW_WORK)/results/sky130hd/xtpair/base $(XTPAIR)

clean:
	rm -rf build
