SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= build/venv/bin/python
JOBS ?= 8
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

layout-pair: venv
	$(MAGIC) layout/oralo_pair.tcl
	$(KLAYOUT_PYTHON) layout/resistor_layers.py build/layout/oralo_pair.magic.gds build/layout/oralo_pair.gds
	$(KLAYOUT_PYTHON) layout/merged_extracted.py oralo_pair

layout-bank: venv
	$(MAGIC) layout/oralo_bank.tcl
	$(KLAYOUT_PYTHON) layout/resistor_layers.py --rhigh build/layout/oralo_bank.magic.gds build/layout/oralo_bank.gds
	$(KLAYOUT_PYTHON) layout/merged_extracted.py oralo_bank

layout-varactor: venv
	$(MAGIC) layout/oralo_varactor.tcl
	$(KLAYOUT_PYTHON) layout/varactor_extracted.py

plots: layout
	for cell in oralo_pair oralo_bank oralo_varactor; do \
	  $(KLAYOUT_PYTHON) tools/plot_layout.py build/layout/$$cell.gds doc/layout/$$cell.png; done

# every configuration is run whole, and the first failure is reported after all have run
signoff: venv layout
	status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; done; exit $$status

# sixteen runs (four steps at four carrier phases), JOBS at a time, one ngspice process each
codestep: venv
	mkdir -p build/codestep
	rm -f build/codestep/time_*
	for step in 7:8 8:7 0:15 15:0; do for phase in 0 1 2 3; do echo "$${step%:*} $${step#*:} $$phase"; done; done | \
	  xargs -P $(JOBS) -n 3 sh -c '/usr/bin/time -f "%U %S %e" -o build/codestep/time_$$0to$$1_p$$2 \
	    signoff sim tools/codestep.toml codestep --corner tt -D part=$$0to$$1_p$$2 -D from=$$0 -D to=$$1 -D phase=$$2 \
	    > build/codestep/sim_$$0to$$1_p$$2.log 2>&1 || true'
	$(PYTHON) tools/record_codestep.py

# JOBS cores for each bench in turn
crossings: venv
	for bench in tuning startup common_mode tank pair_block; do \
	  signoff sim tools/crossings.toml $$bench -j $(JOBS) | tee build/crossings-$$bench.log; done
	$(PYTHON) tools/record_crossings.py

pending:
	@cat signoff/pending

record: model-record
	$(PYTHON) tools/record_run.py
	{ echo '# Sign-off table of the last whole run'; echo; \
	  echo 'Copied by `make record` from build/signoff/oralo/spec/table.md, which the last whole `signoff run signoff/oralo.toml` wrote.'; echo; \
	  cat build/signoff/oralo/spec/table.md; } > runs/signoff_table.md

test: unit signoff pending

clean:
	rm -rf build

.PHONY: tuning-curves

# three runs of one core each in parallel; the record is written even when a run fails, and the target then fails
tuning-curves: venv
	mkdir -p build/tuning_curves
	rm -f build/tuning_curves/time_* build/tuning_curves/sim_*.log
	pids=(); for part in low high corners; do \
	  case $$part in \
	    low) codes="0 1 2 3 4 5 6 7"; corners=tt;; \
	    high) codes="8 9 10 11 12 13 14 15"; corners=tt;; \
	    corners) codes="7 8"; corners=ss_cold,ss_hot,ff_cold,ff_hot;; \
	  esac; \
	  /usr/bin/time -f '%U %S %e' -o build/tuning_curves/time_$$part \
	    signoff sim tools/tuning_curves.toml tuning_curves -j 1 -D part=$$part -D "codes=$$codes" --corner $$corners \
	    > build/tuning_curves/sim_$$part.log 2>&1 & pids+=($$!); \
	done; \
	status=0; for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	$(PYTHON) tools/record_tuning_curves.py || status=1; exit $$status

.PHONY: noise-sources
noise-sources: venv
	mkdir -p build/noise_sources
	signoff sim tools/noise_sources.toml noise_sources -j $(JOBS) | tee build/noise_sources/circuit.log
	signoff sim tools/noise_sources.toml noise_devices -j $(JOBS) | tee build/noise_sources/devices.log
	$(PYTHON) tools/record_noise_sources.py

.PHONY: datasheet
datasheet: venv
	$(PYTHON) tools/plot_datasheet.py

.PHONY: mismatch mismatch-startup mismatch-tank mismatch-model

# one core a part, so make -j 2 runs two parts side by side; a part that fails still leaves its status for the record
define mismatch_part
	mkdir -p build/mismatch
	rm -f build/mismatch/time_$(1) build/mismatch/status_$(1) build/mismatch/sim_$(1).log
	{ git rev-parse --short HEAD && git status --porcelain circuits layout benches oralo; } > build/mismatch/state_$(1) 2>&1 || true
	status=0; /usr/bin/time -f '%U %S %e' -o build/mismatch/time_$(1) \
	  signoff sim tools/mismatch.toml $(1) -j 1 --corner $(2) --samples $(3) \
	  > build/mismatch/sim_$(1).log 2>&1 || status=$$?; \
	echo $$status > build/mismatch/status_$(1)
endef

mismatch: mismatch-startup mismatch-tank mismatch-model
	$(PYTHON) tools/record_mismatch.py

# the startup bench runs codes 0 and 15, so its control loop is cut to code 0
build/mismatch/startup_code0.sp: benches/startup.sp
	mkdir -p build/mismatch
	sed -e '1s/codes 0 and 15/code 0/' -e 's/^foreach code 0 15$$/foreach code 0/' $< > $@.part
	grep -qx 'foreach code 0' $@.part
	mv $@.part $@

mismatch-startup: venv build/mismatch/startup_code0.sp
	$(call mismatch_part,startup,ss_cold,32)

mismatch-tank: venv
	$(call mismatch_part,tank,tt,32)

mismatch-model: venv
	$(call mismatch_part,model,tt,8)

.PHONY: model-null xfmr-q model-record

MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

# kicks of zero charge at code 15, beside a normal train that gives each node's q_max
model-null: venv
	{ signoff sim tools/model_runs.toml model -D part=null -D 'args=--codes 15 --null' --corner tt || true; } | tee build/model-null.log
	$(PYTHON) tools/record_model.py runs/model_null.md --command "make model-null" \
	  build/signoff/model_null.sim.model/spec/model/tt

# both transformer Q 20 % lower, on a copy of the project, at ss_hot and code 0
xfmr-q: venv layout
	rm -rf build/xfmrq && mkdir -p build/xfmrq/build
	git ls-files -z | xargs -0 cp --parents -t build/xfmrq
	cp -r build/layout build/xfmrq/build/layout
	cd build/xfmrq && patch -p1 < tools/xfmr_low_q.patch
	cd build/xfmrq && { signoff sim tools/model_runs.toml model -D part=lowq -D 'args=--codes 0' --corner ss_hot || true; } | tee ../xfmrq-model.log
	cd build/xfmrq && { signoff sim tools/model_runs.toml startup -D part=lowq --corner ss_hot --samples 0 || true; } | tee ../xfmrq-startup.log
	$(PYTHON) tools/record_model.py runs/xfmr_q.md --command "make xfmr-q" \
	  --note "Both transformer windings at 20 % lower Q (tools/xfmr_low_q.patch, applied to a copy of the project), ss_hot, code 0. The start-up bench on the same copy printed: $$(grep '^row startup' build/xfmrq-startup.log | tr '\n' ' ')" \
	  build/xfmrq/build/signoff/model_lowq.sim.model/spec/model/ss_hot

# the model figures, spectra and ISF samples of the last whole signoff run
model-record: venv
	$(PYTHON) tools/record_model.py runs/model.md --command "signoff run signoff/oralo.toml" \
	  --spectrum runs/model_spectrum.csv --isf runs/model_isf.csv \
	  $(foreach corner,$(MODEL_CORNERS),build/signoff/oralo/spec/model/$(corner))

.PHONY: startup-long

# one 900 ns start-up a corner at codes 0 and 15, five runs side by side, to show the filter bypass opening
build/startup_long/startup_long.sp: benches/startup.sp
	mkdir -p build/startup_long
	sed -e '1s/codes 0 and 15/codes 0 and 15, 900 ns/' \
	  -e 's/^  save vsrc xdut.dp xdut.dn$$/  save vsrc xdut.dp xdut.dn xdut.xbias.bypass xdut.xbias.line/' \
	  -e 's/^  tran 5p 600n 0 5p$$/  tran 5p 900n 0 5p/' $< > $@.part
	grep -q 'xdut.xbias.bypass' $@.part && grep -qx '  tran 5p 900n 0 5p' $@.part
	mv $@.part $@

startup-long: venv build/startup_long/startup_long.sp
	signoff sim tools/startup_long.toml startup_long -j 5 --samples 0 | tee build/startup_long/sim.log
	$(PYTHON) tools/record_startup_long.py

.PHONY: df-di-check df-di-modulation

# the 1 MHz modulation at codes 8 and 15 side by side, then the model at tt, each with its start state and time
define df_di_state
	{ git rev-parse --short HEAD && git status --porcelain circuits layout benches oralo; } > build/df_di/state_$(1) 2>&1 || true
endef

# each code's bench runs its driven and reference carriers side by side, so the codes run one after the other
df-di-modulation: venv
	mkdir -p build/df_di
	rm -f build/df_di/state_code* build/df_di/time_code* build/df_di/sim_code*.log
	for code in 8 15; do \
	  $(call df_di_state,code$$code); \
	  /usr/bin/time -f '%U %S %e' -o build/df_di/time_code$$code \
	    signoff sim tools/df_di.toml modulation -j 1 -D code=$$code --corner tt | tee build/df_di/sim_code$$code.log; \
	done

# the model's exit status only says whether its rows were met, so the record judges its output, which an
# earlier run must not leave behind
df-di-check: df-di-modulation
	$(call df_di_state,model)
	rm -rf build/signoff/oralo.sim.model
	{ /usr/bin/time -f '%U %S %e' -o build/df_di/time_model signoff sim $(CONFIG) model --corner tt || true; } | tee build/df_di/sim_model.log
	$(PYTHON) tools/record_df_di.py

.PHONY: reference-noise

# the model at the corner that the whole run named, code 15, without and with the reference noise that the whole run named as costing 0.5 dB there
REFERENCE_PA ?= 13.35
REFERENCE_CORNER ?= ff_hot
reference-noise: venv
	rm -rf build/signoff/model_reference_none.sim.model build/signoff/model_reference.sim.model
	{ signoff sim tools/model_runs.toml model -D part=reference_none -D "args=--codes 15" --corner $(REFERENCE_CORNER) > build/reference-none.log 2>&1 || true; } & \
	{ signoff sim tools/model_runs.toml model -D part=reference -D "args=--codes 15 --reference-noise $(REFERENCE_PA)e-12" --corner $(REFERENCE_CORNER) > build/reference-noise.log 2>&1 || true; } & \
	wait
	$(PYTHON) tools/record_model.py runs/reference_noise.md --command "make reference-noise" \
	  --note "The first row is the model at $(REFERENCE_CORNER), code 15, as it stands; the second adds a white noise of $(REFERENCE_PA) pA/√Hz in the reference current at ibias to the head path, through the reference's gain into the head (read from the vtop .noise with the reference as its input). $(REFERENCE_PA) pA/√Hz is the least reference_noise_half_db_pa that the whole signoff run printed over codes 0, 8 and 15 and the five corners ($(REFERENCE_CORNER), code 15). With code 15 alone the slow nodes' densities are taken at code 15's DC point, not code 8's as in the whole run, so the first row differs slightly from the whole run's." \
	  build/signoff/model_reference_none.sim.model/spec/model/$(REFERENCE_CORNER) build/signoff/model_reference.sim.model/spec/model/$(REFERENCE_CORNER)
