# MARTA: 16-word x 16-symbol ternary CAM macro on SKY130.
#   make demo   the main job: the macro at tt writes, searches and reads back
#   make test   what CI runs: builds the generated decks, runs signoff on every
#               configuration in signoff/, prints signoff/pending
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all decks demo test check-generated signoff pending clean

all: decks

# Generated decks: each says so in its first lines and is committed with its
# generator; 'check-generated' fails when a committed copy is stale.
GENERATED := cells/marta_crit.spice:crit cells/marta.spice:top benches/macro.sp:macro
GEN := tools/gen_netlists.py tools/gen_macro.py

decks: cells/marta_crit.spice cells/marta.spice benches/macro.sp

cells/marta_crit.spice: $(GEN)
	$(PYTHON) tools/gen_netlists.py crit > $@
cells/marta.spice: $(GEN)
	$(PYTHON) tools/gen_netlists.py top > $@
benches/macro.sp: $(GEN)
	$(PYTHON) tools/gen_netlists.py macro > $@

check-generated:
	@set -e; for g in $(GENERATED); do f=$${g%%:*}; w=$${g##*:}; \
	  $(PYTHON) tools/gen_netlists.py $$w | diff -q - $$f >/dev/null \
	    || { echo "$$f is stale: run 'make decks' and commit it"; exit 1; }; done; \
	  echo "generated files: up to date"

demo: decks
	signoff sim signoff/marta.toml macro --corner tt
	@grep -E '^(op|search|read|state|errors)' build/signoff/marta.sim.macro/spec/macro/tt/run.log

signoff: check-generated
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

test: signoff pending

clean:
	rm -rf build
