SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= build/venv/bin/python
CONFIG := signoff/oralo.toml
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

.PHONY: venv sim unit test signoff pending clean

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

sim: venv
	signoff sim $(CONFIG) tuning --corner tt | grep -E '^tuning|f_code|swing_code|power_code|head_vds|z3_phase' | tr ',' '\n' | grep -E 'f_low|f_mid|f_high|swing_ratio|power_mw|vgs_peak|head_vds_min'

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG) | tee build/signoff.log

pending:
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
