# ----------------------------------------------------------------------------
# Makefile    Benches, tests and sign-off of sorfeed
# ----------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := $(CURDIR)/build/venv
STAMP   := $(VENV)/installed
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt
CORNERS := tt slow_cold slow_hot fast_cold fast_hot

BENCHES := sparam pulse op noise loop startup step overload supply package

.PHONY: all install benches $(BENCHES) model_bench layout extraction model pytest signoff test plots compare crossings clean

all: test

# ---- Set-up ------------------------------------------------------------------

# Every machine gets a venv under build/, because a Debian Python refuses a
# global pip install (PEP 668). signoff takes python3 from PATH, hence the export.
export PATH := $(VENV)/bin:$(PATH)

install: $(STAMP)

$(STAMP): pyproject.toml
	test -x $(VENV)/bin/python3 || $(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --no-cache-dir -q -e ".[test,plot]"
	touch $@

# ---- Benches at one corner --------------------------------------------------

# Every bench runs even where an earlier one misses a row; the target fails
# only where a simulation could not run.
benches: extraction model $(STAMP)
	python3 benches/run_all.py --corner $(CORNER)

$(BENCHES): extraction model $(STAMP)
	signoff sim signoff/sorfeed.toml $@ --corner $(CORNER) --samples 0

# The model bench by itself; `make model` compiles the model
model_bench: extraction model $(STAMP)
	signoff sim signoff/sorfeed.toml model --corner $(CORNER) --samples 0

# ---- Layout -------------------------------------------------------------------

# The kit's PCell library writes its preprocessed modules into the temporary
# folder under fixed names and deletes them after import, so two layout runs
# at once (the planted faults' builds) would take each other's files. Each
# project copy therefore gets its own.
KLAYOUT_RUN = mkdir -p build/tmp && TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

layout:
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
	$(KLAYOUT_RUN) layout/sorfeed_layout.py

# Magic extracts no ESD diode, so the cells that hold them are signed off on
# the project's own extraction (build/esd/extracted/)
extraction: layout
	python3 layout/esd_extraction.py

# ---- Verilog-A model ------------------------------------------------------

model:
	mkdir -p build/model
	openvaf model/sorfeed.va -o build/model/sorfeed.osdi

# ---- Tests and sign-off -----------------------------------------------------

pytest: $(STAMP)
	python3 -m pytest -q tests

signoff: $(STAMP)
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest extraction model signoff

# ---- Datasheet plots, from the last sign-off run ----------------------------

plots: $(STAMP)
	python3 doc/plots.py
	$(KLAYOUT_RUN) doc/layout_png.py

# ---- Darlington against one output transistor -----------------------------

compare: $(STAMP)
	@status=0; for corner in $(CORNERS); do \
	    python3 benches/run_all.py --config compare/single.toml --corner $$corner sparam pulse || status=1; \
	done; exit $$status

# ---- Crossings outside CI ------------------------------------------------------
# Passives against transistors and the other supply ends, recorded in
# doc/crossings.rst. Like the benches target, these run on past a missed row
# and fail only where a simulation could not run.

CROSSINGS := ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot fast_hot_low slow_cold_high

crossings: extraction model $(STAMP)
	@mkdir -p build
	@{ status=0; for corner in $(CROSSINGS); do \
	    python3 benches/run_all.py --config crossings/crossings.toml --corner $$corner sparam pulse op || status=1; \
	done; echo $$status > build/crossings.status; } 2>&1 | tee build/crossings.log; \
	exit $$(cat build/crossings.status)

clean:
	rm -rf build .pytest_cache
