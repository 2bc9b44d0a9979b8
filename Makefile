SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
export TIMEFORMAT := time: %R s wall, %U s user, %S s system

VENV := .venv
PY := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: install demo test report proof library library-sample clean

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

# Each step prints its wall time, for the CI cost table
test: install
	time $(PY) -m pytest -q
	time $(MAKE) --no-print-directory demo
	$(PY) -m avtrunc pending signoff/pending
	mkdir -p build
	time $(MAKE) --no-print-directory library-sample
	time signoff run signoff/drivers.toml 2>&1 | tee build/signoff_drivers.txt
	$(PY) -m avtrunc liberty-report --run "make test" --out build/liberty.md
	time signoff run signoff/nets.toml 2>&1 | tee build/signoff_nets.txt
	@echo "signoff/pending:"
	@cat signoff/pending
	$(PY) -m avtrunc report --out build/proof.md
	$(PY) -m avtrunc paths-report --out build/paths.md
	@! tail -n 1 build/signoff_drivers.txt | grep -q "SIGNOFF FAIL"
	@! tail -n 1 build/signoff_nets.txt | grep -q "SIGNOFF FAIL"

report: install
	$(PY) -m avtrunc report --out reports/proof.md
	$(PY) -m avtrunc paths-report --out reports/paths.md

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

CORNERS = $(PY) -c 'from avtrunc import config; [print(corner.name) for corner in config.load().corners]'

# Driver Liberty: the grids refined over every corner into config/library_grids.toml and the final
# probe of every grid cell into config/library_probe.toml, with a signoff/pending row for each cell
# that it leaves out, then one file a corner in liberty/ without those cells, LIBRARY_JOBS corners
# side by side.
LIBRARY_JOBS ?= 2
LIBRARY_RUN = make library on $$(date -u +%F) at commit $$(git rev-parse --short HEAD)
library: install
	mkdir -p build/library
	rm -rf build/cells
	$(PY) -m avtrunc characterize --refine --run "$(LIBRARY_RUN)"
	$(CORNERS) | xargs -P $(LIBRARY_JOBS) -I CORNER sh -c 'AVTRUNC_JOBS=1 $(PY) -m avtrunc characterize \
		--corner CORNER --run "$(LIBRARY_RUN)" > build/library/CORNER.txt 2>&1 \
		|| { tail -n 5 build/library/CORNER.txt; exit 255; }'
	cat build/library/*.txt

# CI: the cells of [library.sample] rebuilt at each corner, less those the committed final probe
# leaves out, beside the committed files cut to the same cells, for signoff's [[rebuilt]]
library-sample: install
	rm -rf build/liberty
	$(CORNERS) | while read corner; do $(PY) -m avtrunc characterize --sample --corner $$corner; done

clean:
	rm -rf build
