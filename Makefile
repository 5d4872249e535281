SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= build/venv/bin/python
CONFIG := signoff/oralo.toml
CONFIGS := $(CONFIG) signoff/oralo_pair.toml signoff/oralo_bank.toml signoff/oralo_varactor.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON)
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

.PHONY: venv sim unit layout layout-pair layout-bank layout-varactor plots test signoff pending record codestep crossings clean

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

sim: venv
	signoff sim $(CONFIG) tuning --corner tt | $(PYTHON) tools/sim_figures.py

unit: venv
	$(PYTHON) -m pytest -q tests

layout: layout-pair layout-bank layout-varactor

layout-pair:
	$(MAGIC) layout/oralo_pair.tcl
	$(KLAYOUT_PYTHON) layout/resistor_layers.py build/layout/oralo_pair.magic.gds build/layout/oralo_pair.gds
	$(KLAYOUT_PYTHON) layout/merged_extracted.py oralo_pair

layout-bank:
	$(MAGIC) layout/oralo_bank.tcl
	$(KLAYOUT_PYTHON) layout/resistor_layers.py --rhigh build/layout/oralo_bank.magic.gds build/layout/oralo_bank.gds
	$(KLAYOUT_PYTHON) layout/merged_extracted.py oralo_bank

layout-varactor:
	$(MAGIC) layout/oralo_varactor.tcl
	$(KLAYOUT_PYTHON) layout/varactor_extracted.py

plots: layout
	for cell in oralo_pair oralo_bank oralo_varactor; do \
	  $(KLAYOUT_PYTHON) tools/plot_layout.py build/layout/$$cell.gds doc/layout/$$cell.png; done

# every configuration is run whole, and the first failure is reported after all have run
signoff: venv layout
	status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; done; exit $$status

codestep: venv
	mkdir -p build/codestep
	/usr/bin/time -f '%U %S %e' -o build/codestep/time signoff sim tools/codestep.toml codestep --corner tt | tee build/codestep/sim.log
	$(PYTHON) tools/record_codestep.py

crossings: venv
	for bench in tuning startup common_mode tank pair_block; do \
	  signoff sim tools/crossings.toml $$bench | tee build/crossings-$$bench.log; done
	$(PYTHON) tools/record_crossings.py

pending:
	@cat signoff/pending

record:
	$(PYTHON) tools/record_run.py
	{ echo '# Sign-off table of the last whole run'; echo; \
	  echo 'Copied by `make record` from build/signoff/oralo/spec/table.md, which the last whole `signoff run signoff/oralo.toml` wrote.'; echo; \
	  cat build/signoff/oralo/spec/table.md; } > runs/signoff_table.md

test: unit signoff pending

clean:
	rm -rf build
