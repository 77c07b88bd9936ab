# =============================================================================
# Makefile   Tests, sign-off and the whole-circuit run
# =============================================================================

PYTHON  ?= python3
JOBS_ALL ?= $(shell nproc)
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all check test signoff sim bench layout crossed mismatch clean

all: check

# Unit tests of the measurement code
test:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; OPEN (only pending rows fail) exits 0
# The drawn blocks' configurations run beside the whole modulator's on two
# cores each, because conv, the longest run, sets the wall time.
BLOCK_JOBS ?= 2
signoff:
	@mkdir -p build
	@for config in $(RUNS); do \
		name=$$(basename $$config .toml); \
		jobs=$$([ $$name = mash ] && echo $(JOBS_ALL) || echo $(BLOCK_JOBS)); \
		$(SIGNOFF) run -j $$jobs $$config > build/signoff_$$name.log 2>&1 & \
		echo $$! > build/signoff_$$name.pid; \
	done; \
	status=0; \
	for config in $(RUNS); do \
		name=$$(basename $$config .toml); \
		wait $$(cat build/signoff_$$name.pid) || status=1; \
		echo "== signoff run $$config"; \
		cat build/signoff_$$name.log; \
	done; \
	exit $$status

check: layout test signoff

# Drawn integ1, written to build/layout/integ1.gds
PYTHON_EXE ?= /opt/eda/bin/python3
layout:
	$(PYTHON_EXE) layout/integ1.py

# Whole circuit at typical on its default tone, printing its SNDR
sim: layout
	$(SIGNOFF) sim signoff/mash.toml conv --corner tt

# One bench at one corner: make bench BENCH=ota1 CORNER=ss
CORNER ?= tt
bench: layout
	$(SIGNOFF) sim signoff/mash.toml $(BENCH) --corner $(CORNER)

# -----------------------------------------------------------------------------
# Sweeps outside CI, recorded in doc/corners.rst
# -----------------------------------------------------------------------------
JOBS    ?= 6
CROSSED := ss_cold_lowrc,ss_cold_hv,ss_hot,ff_hot_lv,ff_hot_lv_highrc,ff_cold,sf,fs

# Each block's shortest bench once at every crossed corner
crossed: layout
	$(SIGNOFF) sim sweeps/crossed.toml ota1 ota2 comp thresholds clkgen bias fsum noise swing \
		--corner $(CROSSED) --samples 0 -j $(JOBS) --out build/crossed
	$(SIGNOFF) sim sweeps/crossed_integ1.toml integ1 --corner $(CROSSED) -j $(JOBS) --out build/crossed_integ1

# Residue of the whole circuit over four mismatch samples at typical
mismatch: layout
	$(SIGNOFF) sim sweeps/mismatch.toml mod --corner tt --samples 4 -j 4 --out build/mismatch

clean:
	rm -rf build spec

# -----------------------------------------------------------------------------
# Model and datasheet plots
# -----------------------------------------------------------------------------
# One model record through the logic, in Verilator as the model bench runs it:
# make model-record [ARGS="+dbfs=-1 +ideal=1"]
.PHONY: model-record plots
model-record:
	$(PYTHON) -m mash.model --build-only --workdir build/model
	build/model/verilator/model_tb +out=build/model/dout.txt $(ARGS)

# Plots of the datasheet from the last signoff run of signoff/mash.toml
plots: layout
	$(PYTHON) scripts/datasheet_plots.py build/signoff/mash/spec doc
	$(PYTHON_EXE) scripts/layout_png.py build/layout/integ1.gds doc/integ1_layout.png

# -----------------------------------------------------------------------------
# Known-answer check of the noise estimate's referral
# -----------------------------------------------------------------------------
# A copy of integ1 with OTA 1's input split takes a seeded source in series.
# The per-cycle change of the charge kept on its summing node is compared with
# the .noise of the same held network: make noise-check [CORNER=tt]
CHECK := build/noise_check

.PHONY: noise-check
noise-check:
	mkdir -p $(CHECK)
	sed -E 's/^(Xota +vdd +vss +sumn +)sump /\1gate /' cells/integ1.spice > $(CHECK)/integ1.spice
	grep -q '^Xota .* gate ' $(CHECK)/integ1.spice
	printf '%s\n' 'include = "signoff/mash.limits.toml"' '[spice]' 'options = "method=gear"' \
		'[library]' 'cells = ["ota", "integ1", "integ2", "fsum", "comp", "ladder", "clkgen", "bias"]' \
		'schematic = "cells/{cell}.spice"' '[[cell]]' 'name = "integ1"' \
		'schematic = ["$(CHECK)/integ1.spice", "cells/ota.spice"]' \
		'[[bench]]' 'name = "noise_check"' 'deck = "benches/noise_check.sp"' > $(CHECK)/check.toml
	rm -rf $(CHECK)/run
	$(SIGNOFF) sim $(CHECK)/check.toml noise_check --corner $(CORNER) --at temp=85 --out $(CHECK)/run
	$(PYTHON) -m mash.noise $(CHECK)/run/spec/noise_check/*
