# MARTA: 16-word x 16-symbol ternary CAM macro on SKY130.
#   make demo   the main job: the macro at tt writes, searches and reads back
#   make test   what CI runs: builds the generated decks, runs signoff on every
#               configuration in signoff/, prints signoff/pending
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all decks demo test check-generated signoff times pending clean

all: decks

# Generated files: each says so in its first lines and is committed with its
# generator; 'check-generated' fails when a committed copy is stale.
# FILE:GENERATOR:ARGUMENT (generators in tools/)
GENERATED := \
  cells/marta_crit.spice:gen_netlists.py:crit \
  cells/marta.spice:gen_netlists.py:top \
  benches/macro.sp:gen_netlists.py:macro \
  benches/power.sp:gen_power.py: \
  benches/search.sp:gen_search.py: \
  benches/mcsearch.sp:gen_mcsearch.py: \
  benches/write.sp:gen_write.py: \
  benches/read.sp:gen_read.py: \
  benches/rdhold.sp:gen_read.py:hold \
  benches/mc.sp:gen_mc.py: \
  benches/leak.sp:gen_leak.py: \
  benches/idle.sp:gen_idle.py:

decks:
	@set -e; for g in $(GENERATED); do IFS=: read f s a <<< "$$g"; \
	  (cd tools && $(PYTHON) $$s $$a) > $$f.tmp && mv $$f.tmp $$f; done; \
	  echo "generated files: written"

check-generated:
	@set -e; for g in $(GENERATED); do IFS=: read f s a <<< "$$g"; \
	  (cd tools && $(PYTHON) $$s $$a) | diff -q - $$f >/dev/null \
	    || { echo "$$f is stale: run 'make decks' and commit it"; exit 1; }; done; \
	  echo "generated files: up to date"

demo: decks
	signoff sim signoff/marta.toml macro --corner tt
	@grep -E '^(op |search |read word|mismatch|checks|errors)' build/signoff/marta.sim.macro/spec/macro/tt/run.log

signoff: check-generated
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

times:
	@echo "== time per bench of the last signoff run (DR-8)"; $(PYTHON) tools/bench_times.py marta

pending:
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

test: signoff times pending

clean:
	rm -rf build
