# MARTA: 16-word x 16-symbol ternary CAM macro on SKY130.
#   make demo   the main job: the macro at tt writes, searches and reads back
#   make test   what CI runs: builds the generated decks, checks the drawn
#               blocks' implant enclosure, runs signoff on every
#               configuration in signoff/, prints signoff/pending
#   make full   outside CI: the macro bench and the replay on the whole macro
SHELL := /bin/bash
PYTHON ?= python3
# the layout scripts need the klayout module, which the EDA python carries
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all decks gds implants plot plots datasheet demo test check-generated signoff times pending riders crossings full flow flow-plot clean

all: decks gds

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
  benches/mcrider.sp:gen_mcrider.py: \
  benches/leak.sp:gen_leak.py: \
  benches/idle.sp:gen_idle.py: \
  tests/cases/seq_vectors.txt:record_vectors.py: \
  benches/replay.sp:gen_replay.py:

decks:
	@set -e; for g in $(GENERATED); do IFS=: read f s a <<< "$$g"; \
	  (cd tools && $(PYTHON) $$s $$a) > $$f.tmp && mv $$f.tmp $$f; done; \
	  echo "generated files: written"

check-generated:
	@set -e; for g in $(GENERATED); do IFS=: read f s a <<< "$$g"; \
	  (cd tools && $(PYTHON) $$s $$a) | diff -q - $$f >/dev/null \
	    || { echo "$$f is stale: run 'make decks' and commit it"; exit 1; }; done; \
	  echo "generated files: up to date"

# The drawn segment and the cell on its own (never committed): signoff reads
# them for DRC, LVS and extraction, and every bench that holds mlseg8 or
# pc_cell simulates the extracted one.
gds: build/gds/mlseg8.gds build/gds/pc_cell.gds

build/gds/mlseg8.gds: layout/mlseg8.py
	$(LAYOUT_PYTHON) layout/mlseg8.py $@

build/gds/pc_cell.gds: layout/pc_cell.py layout/mlseg8.py
	$(LAYOUT_PYTHON) layout/pc_cell.py $@

# the kit's nsd.5a and psd.5a on both drawn blocks, which signoff's DRC does
# not report (tests/implant_enclosure.py)
implants: gds
	$(LAYOUT_PYTHON) tests/implant_enclosure.py build/gds/mlseg8.gds build/gds/pc_cell.gds

plot: build/gds/mlseg8.gds
	$(LAYOUT_PYTHON) layout/plot_layout.py $< doc/mlseg8_layout.png 1800

demo: decks gds
	@echo "make demo: one ngspice run of the macro bench (critical row and column on transistors) at tt, 1.8 V, 27 C, about 2.5 minutes on one core."
	@echo "It writes a ternary pattern, searches it with masks and don't-cares, reads it back, and then prints"
	@echo "each operation, each search's MATCH word and each word read against what was expected, and the error count."
	signoff sim signoff/marta.toml macro --corner tt
	@grep -E '^(op |search |read word|mismatch|checks|errors)' build/signoff/marta.sim.macro/spec/macro/tt/run.log

# Six runs at a time: a whole-macro run (power, idle, model at tt) holds
# 4.6 GB, and eight at once overran the machine's 24 GB.
SIGNOFF_JOBS ?= 6
signoff: check-generated gds
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run -j $(SIGNOFF_JOBS) $$c; done

times:
	@echo "== time per bench of the last signoff run (DR-8)"; $(PYTHON) tools/bench_times.py marta

pending:
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

# outside CI: the WRITE1 rider sweep at fs and ss, 0 C (doc/rider_sweep.md)
riders:
	$(PYTHON) tools/rider_sweep.py

# outside CI: search, write and read at the crossings of process, supply and
# temperature (doc/crossings.md)
crossings: gds
	$(PYTHON) tools/crossings.py

# outside CI: the datasheet's waveforms and idle curve (needs matplotlib),
# and its electrical table from the last 'make test'
plots: gds
	$(PYTHON) tools/plots.py

datasheet:
	$(PYTHON) tools/datasheet_tables.py

# outside CI: the macro bench and the replay on the whole 16 x 16 macro, at
# the corners in FULL_CORNERS (doc/full_macro.md)
FULL_CORNERS ?= tt
full: gds
	$(PYTHON) tools/full_macro.py $(FULL_CORNERS)

# the sequencer through the stock ORFS flow, timed at the slow and fast corners
flow:
	tools/flow.sh

# the routed sequencer's picture, from the last 'make flow'
flow-plot:
	$(LAYOUT_PYTHON) flow/plot_routed.py build/flow/results/sky130hd/marta_seq/base/6_final.gds doc/marta_seq_layout.png 700

test: implants signoff times pending

clean:
	rm -rf build
