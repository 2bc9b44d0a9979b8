SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

VENV := .venv
PY := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: install demo test report clean

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e ".[test]"
	touch $@

# ladder_metal2_2mm behind sg13g2_inv_1 at tt_1p20V_25C: reduce, prove and print the table
demo: install
	$(PY) -m avtrunc prove --driver sg13g2_inv_1 --corner tt_1p20V_25C --case ladder_metal2_2mm \
		--dir build/demo --records build/demo/records --table
	@echo
	@cat build/demo/models/pi.spef

test: install
	$(PY) -m pytest -q
	$(MAKE) --no-print-directory demo
	$(PY) -m avtrunc pending signoff/pending
	mkdir -p build
	signoff run signoff/nets.toml 2>&1 | tee build/signoff_nets.txt
	@echo "signoff/pending:"
	@cat signoff/pending
	$(PY) -m avtrunc report --out build/proof.md
	@! tail -n 1 build/signoff_nets.txt | grep -q "SIGNOFF FAIL"

report: install
	$(PY) -m avtrunc report --out reports/proof.md

clean:
	rm -rf build
