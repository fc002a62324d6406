PYTHON_BASE ?= python3.11
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml %.benches.toml,$(wildcard signoff/*.toml))

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

SIGNOFF_HERE := PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff
JOBS ?= 2
RESULTS_BENCHES := cm gain psrr current noise buffer model
CORE_SCHEMATIC := $(addprefix netlist/,allrail_core.spice allrail_input.spice allrail_chop_sum.spice allrail_summing.spice \
  allrail_output.spice)

# worst combination of each mode for the offset sigma in the 30-sample runs: ss_hot at VCM 0.1 V
# in both modes
MISMATCH_SAMPLES ?= 200
MISMATCH_MODES ?= lowpower fast
MISMATCH_AT_lowpower := --corner ss_hot --at fast=0 --at cm_position=0
MISMATCH_AT_fast := --corner ss_hot --at fast=1 --at cm_position=0

.PHONY: all venv gmid size pytest layout layout-png extracted rules signoff test results datasheet mismatch crossing chopped-transient clean

all: test

$(VENV)/.done:
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy pytest matplotlib gdstk klayout
	touch $@

venv: $(VENV)/.done

build/gmid/.done: $(VENV)/.done allrail/gmid.py signoff/allrail.limits.toml
	$(PY) -m allrail.gmid --out build/gmid
	touch $@

gmid: build/gmid/.done

size: gmid
	$(PY) -m allrail.size

pytest: gmid
	$(PY) -m pytest -q tests

layout: venv
	$(PY) layout/allrail_core.py

layout-png: layout
	$(PY) layout/plot.py

# the extraction with its fingers merged, which the amplifier's configuration simulates
extracted: layout
	$(SIGNOFF_HERE) extract signoff/allrail_core.toml allrail_core
	$(PY) layout/merge_fingers.py build/extracted/allrail_core.spice build/extracted/allrail_core.merged.spice \
	  --top allrail_core --schematic $(CORE_SCHEMATIC)

# the project's own check of LU.b and the wide-metal spacing on the drawn core
rules: layout
	$(PY) layout/rules.py build/gds/allrail_core.gds

signoff: venv layout extracted
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config > build/signoff_$$(basename $$config .toml).log 2>&1; rc=$$?; \
	  cat build/signoff_$$(basename $$config .toml).log; \
	  last=$$(tail -n 1 build/signoff_$$(basename $$config .toml).log); \
	  case "$$last" in "SIGNOFF FAIL"*|"SIGNOFF ERROR"*) status=1;; esac; \
	  [ $$rc -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: pytest size rules signoff

# the main table at tt in both modes; the offset sigma needs mismatch samples and is left to
# make mismatch and the datasheet's run
results: venv extracted
	@rm -rf build/signoff/results; mkdir -p build/signoff/results; status=0; \
	for bench in $(RESULTS_BENCHES); do \
	  echo "== signoff sim signoff/allrail.toml $$bench --corner tt"; \
	  $(SIGNOFF_HERE) sim signoff/allrail.toml $$bench --corner tt --out build/signoff/results/$$bench \
	    > build/signoff/results/$$bench.log 2>&1 || status=1; \
	  tail -n 2 build/signoff/results/$$bench.log; \
	done; \
	echo "== main table at tt, extracted core"; \
	$(PY) -m allrail.datasheet table $(addprefix build/signoff/results/,$(RESULTS_BENCHES)) || status=1; \
	[ $$status -eq 0 ] || echo "make results: a bench missed a row at tt or did not run; see build/signoff/results/*.log"; \
	exit $$status

# every row at every corner, the 200-sample offset runs and the layout picture, then the tables and
# curves of doc/datasheet.rst
datasheet: venv extracted mismatch layout-png
	@commit=$$(git describe --always --dirty); \
	$(SIGNOFF_HERE) run signoff/allrail.toml --only spec -j $(JOBS) --out build/signoff/datasheet \
	  > build/signoff_datasheet.log 2>&1; status=$$?; \
	tail -n 1 build/signoff_datasheet.log; \
	[ $$status -eq 0 ] || exit $$status; \
	echo "$$commit" > build/signoff/datasheet/commit.txt; \
	$(SIGNOFF_HERE) sim signoff/allrail.toml cosim --corner tt --samples 2 -j 2 --out build/signoff/chopwave \
	  > build/signoff_chopwave.log 2>&1 || { tail -n 5 build/signoff_chopwave.log; exit 1; }; \
	echo "$$commit" > build/signoff/chopwave/commit.txt; \
	$(PY) -m allrail.datasheet write build/signoff/datasheet build/signoff/mismatch build/signoff/chopwave doc/datasheet

# each mode in a run folder of its own. The sigma that signoff prints is the sample standard
# deviation (n - 1).
mismatch: extracted
	$(foreach mode,$(MISMATCH_MODES),$(if $(MISMATCH_AT_$(mode)),,$(error no combination for mode $(mode))))
	@rm -rf build/signoff/mismatch; mkdir -p build/signoff/mismatch; status=0; \
	git describe --always --dirty > build/signoff/mismatch/commit.txt; \
	$(foreach mode,$(MISMATCH_MODES),\
	  echo "== offset, $(mode) mode, $(MISMATCH_SAMPLES) samples: $(MISMATCH_AT_$(mode))"; \
	  $(SIGNOFF_HERE) sim signoff/allrail.toml offset $(MISMATCH_AT_$(mode)) --samples $(MISMATCH_SAMPLES) \
	    -j $(JOBS) --out build/signoff/mismatch/$(mode) > build/signoff/mismatch/$(mode).log 2>&1 || status=1; \
	  cat build/signoff/mismatch/$(mode).log;) \
	echo "== offset sigma of each combination"; \
	$(foreach mode,$(MISMATCH_MODES),\
	  grep "^row offset_sigma.*sigma of $(MISMATCH_SAMPLES) samples" build/signoff/mismatch/$(mode).log \
	    || { echo "$(mode) mode: no sigma of $(MISMATCH_SAMPLES) samples"; status=1; };) \
	exit $$status

crossing: extracted
	@$(SIGNOFF_HERE) run signoff/crossing/allrail_crossing.toml -j $(JOBS) --out build/signoff/crossing \
	  > build/signoff_crossing.log 2>&1; status=$$?; \
	cat build/signoff_crossing.log; \
	echo "== build/signoff/crossing/spec/table.md"; \
	cat build/signoff/crossing/spec/table.md || status=1; \
	exit $$status

# the chopped follower's 30-sample transient sigma at tt and ss_hot, a record outside CI
chopped-transient: extracted
	@$(SIGNOFF_HERE) run signoff/chopped/allrail_chopped.toml -j $(JOBS) --out build/signoff/chopped \
	  > build/signoff_chopped.log 2>&1; status=$$?; \
	cat build/signoff_chopped.log; \
	exit $$status

clean:
	rm -rf build spec
