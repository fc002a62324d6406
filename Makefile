PYTHON_BASE ?= python3.11
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all venv gmid size pytest layout layout-png signoff test results clean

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

signoff: venv layout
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

test: pytest size signoff

results: venv layout
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/allrail.toml buffer --corner tt
	cat build/signoff/allrail.sim.buffer/spec/table.md

clean:
	rm -rf build spec
