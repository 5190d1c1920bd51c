# ----------------------------------------------------------------------------
# Makefile    Benches, tests and sign-off of sorfeed
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

BENCHES := sparam pulse op noise loop startup

.PHONY: all install benches $(BENCHES) pytest signoff test plots compare crossings clean

all: test

# ---- Set-up ------------------------------------------------------------------

install:
	$(PYTHON) -m pip install --no-cache-dir -e ".[test,plot]"

# ---- Benches at one corner --------------------------------------------------

benches: $(BENCHES)

$(BENCHES):
	signoff sim signoff/sorfeed.toml $@ --corner $(CORNER) --samples 0

# ---- Tests and sign-off -----------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff

# ---- Datasheet plots, from the last sign-off run ----------------------------

plots:
	$(PYTHON) doc/plots.py

# ---- Darlington against one output transistor -----------------------------

compare:
	@for corner in tt slow_cold slow_hot fast_cold fast_hot; do \
	    signoff sim compare/single.toml sparam --corner $$corner --samples 0 || exit 1; \
	    signoff sim compare/single.toml pulse --corner $$corner --samples 0 || exit 1; \
	done

# ---- Crossings outside CI ------------------------------------------------------
# Slow and cold, fast and hot at low supply: recorded in doc/crossings.rst.

crossings:
	signoff sim signoff/sorfeed.toml sparam --corner slow_cold --samples 0
	signoff sim signoff/sorfeed.toml sparam --corner fast_hot --samples 0 --at vdd=2.375
	signoff sim signoff/sorfeed.toml pulse --corner fast_hot --samples 0 --at vdd=2.375

clean:
	rm -rf build .pytest_cache
