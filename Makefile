SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= build/venv/bin/python
CONFIG := signoff/oralo.toml
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

.PHONY: venv sim unit test signoff pending record clean

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

sim: venv
	signoff sim $(CONFIG) tuning --corner tt | sed -n 1p | tr ',' '\n' | sed 's/^ *//; s/^tuning tt: //' | grep -E '^(f_low_ghz|f_mid_ghz|f_high_ghz|swing_ratio|power_mw)='

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG) | tee build/signoff.log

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
