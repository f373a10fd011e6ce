# ---------------------------------------------------------------------------
# Makefile  eggshell-ladder build, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH    ?= function
CORNER   ?= tt
SAMPLES  ?= 100

.PHONY: all rtl test patterns signoff sim thresholds-sweep clean

all: signoff

# ---- build -------------------------------------------------------------------
rtl:
	$(MAKE) -C rtl

patterns:
	$(PYTHON) -m measure.patterns function > benches/function_pattern.inc

# ---- tests -------------------------------------------------------------------
test: rtl
	$(PYTHON) -m pytest -q tests

# ---- sign-off ----------------------------------------------------------------
signoff: rtl
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

sim: rtl
	$(SIGNOFF) sim signoff/adc.toml $(BENCH) --corner $(CORNER)

# Mismatch margin of the thresholds row over 100 samples, too long for CI.
# The record keeps failures too.
thresholds-sweep: rtl
	mkdir -p docs/runs
	-$(SIGNOFF) sim signoff/adc.toml thresholds --samples $(SAMPLES) 2>&1 \
	    | tee docs/runs/thresholds-sweep.txt

clean:
	$(MAKE) -C rtl clean
	rm -rf build spec
