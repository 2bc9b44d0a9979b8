SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

VENV := .venv
PY := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: install demo test report proof clean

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

# Every proof driver at every corner on the nine points of [proof] intervals, PROOF_JOBS runs
# side by side with one ngspice thread each, then reports/proof.md from their records.
PROOF_JOBS ?= 2
PROOF_DIR := build/proof_nine
proof: install
	rm -rf $(PROOF_DIR)
	mkdir -p $(PROOF_DIR)/logs
	$(PY) -c 'from avtrunc import config; cfg = config.load(); \
		[print(driver, corner.name) for driver in cfg.proof["drivers"] for corner in cfg.corners]' \
		| xargs -P $(PROOF_JOBS) -L 1 sh -c 'AVTRUNC_JOBS=1 $(PY) -m avtrunc prove --points nine \
			--driver $$0 --corner $$1 --dir $(PROOF_DIR)/runs/$$1/$$0 --records $(PROOF_DIR)/records \
			> $(PROOF_DIR)/logs/$$1_$$0.txt 2>&1 || { tail -n 5 $(PROOF_DIR)/logs/$$1_$$0.txt; exit 255; }'
	$(PY) -m avtrunc report --records $(PROOF_DIR)/records --out reports/proof.md \
		--run "\`make proof\` on $$(date -u +%F) at commit $$(git rev-parse --short HEAD)"

clean:
	rm -rf build
