# =============================================================================
# Makefile   Tests, sign-off and the whole-circuit run
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all check test signoff sim bench clean

all: check

# Unit tests of the measurement code
test:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; OPEN (only pending rows fail) exits 0
signoff:
	@for config in $(RUNS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: test signoff

# Whole circuit at typical on its default tone, printing its SNDR
sim:
	$(SIGNOFF) sim signoff/mash.toml conv --corner tt

# One bench at one corner: make bench BENCH=ota1 CORNER=ss
CORNER ?= tt
bench:
	$(SIGNOFF) sim signoff/mash.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build spec
