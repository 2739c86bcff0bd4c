# Stela: characterise sky130_fd_sc_hd sequential cells with ngspice and write Liberty

SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
# the venv's interpreter with the work tree first on the path, so a patched copy runs its own code
STELA_PYTHON ?= $(CURDIR)/$(VENV)/bin/python
STELA = PYTHONPATH=$(CURDIR) $(STELA_PYTHON) -m stela.cli
MODULE = PYTHONPATH=$(CURDIR) $(STELA_PYTHON) -m
JOBS ?= 2
CORNER ?= tt
VARIANT ?= extracted
# edfxtp_1's decks, checks and first proofs are built, and its refinement had not ended when the rest
# was written (signoff/pending), so it is not among the default cells yet
CELLS ?= sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__sdfxtp_1
# the cells of the pass-fail criterion and the fine search, two studies of the search itself
# (every cell's constraint tables are proved and refined)
STUDY_CELLS ?= sky130_fd_sc_hd__dfxtp_1
LIBNAME = stela_sky130_fd_sc_hd__$(CORNER)
# signoff's name of each library, which keys its rows on signoff/pending
PENDING_NAME = $(if $(filter plain,$(VARIANT)),stela_plain,stela)
# the commit whose committed tables the constraint report compares the new ones with
BEFORE ?= HEAD
REPORTS ?= reports

.PHONY: venv test netlists lib relib sample sample-commit sample-searches proof-sample handchecks constraintchecks clearchecks compare signoff bench layout clean

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# some tests simulate signoff's own extraction, so it is made first, of edfxtp_1 too, whose checks
# are tested before its library is written
TEST_CELLS ?= $(CELLS) sky130_fd_sc_hd__edfxtp_1
test: venv
	$(MAKE) --no-print-directory netlists CELLS="$(TEST_CELLS)"
	$(VENV)/bin/python -m pytest -q

# netlists: signoff's C-only extraction, and the kit's plain subcircuit
netlists: venv
	for cell in $(CELLS); do \
	  signoff extract signoff/stela.toml $$cell || exit 1; \
	done
	$(STELA) netlist --variant extracted $(CELLS)
	$(STELA) netlist --variant plain $(CELLS)

# full library: every index point, proved with its midpoints and refined, written per cell and merged
lib: netlists
	$(STELA) characterise --variant extracted --corner $(CORNER) --jobs $(JOBS) $(CELLS)
	$(STELA) characterise --variant plain --corner $(CORNER) --jobs $(JOBS) $(CELLS)
	# a cell whose proof misses (exit 1) is left out of the library by the merge and stands on
	# signoff/pending with its worst error; an error (exit 2) stops
	for variant in extracted plain; do \
	  $(MODULE) stela.verify.proof --refine --variant $$variant --corner $(CORNER) --jobs $(JOBS) $(CELLS) \
	    || [ $$? -eq 1 ] || exit 1; \
	done
	$(STELA) characterise --variant extracted --corner $(CORNER) --jobs $(JOBS) --criterion pass-fail --searches-only $(STUDY_CELLS)
	for cell in $(STUDY_CELLS); do \
	  $(MODULE) stela.verify.finesearch --corner $(CORNER) $$cell || exit 1; \
	done
	for variant in extracted plain; do \
	  mkdir -p lib/$$variant/$(CORNER)/measure lib/$$variant/$(CORNER)/proof; \
	  for cell in $(CELLS); do \
	    cp build/$$variant/measure/$(CORNER)/$$cell.json lib/$$variant/$(CORNER)/measure/ || exit 1; \
	    cp build/$$variant/proof/$(CORNER)/$$cell.summary.json lib/$$variant/$(CORNER)/proof/$$cell.json || exit 1; \
	  done; \
	  $(MAKE) --no-print-directory relib VARIANT=$$variant || exit 1; \
	done
	$(MODULE) stela.report.constraints --corner $(CORNER) --out $(REPORTS)/constraints_$(CORNER).md \
	  --before $(BEFORE) --states $(CELLS) --study $(STUDY_CELLS) -- $(CELLS)
	$(MODULE) stela.report.energy --corner $(CORNER) --jobs $(JOBS) --study --out $(REPORTS)/energy_$(CORNER).md
	$(MAKE) --no-print-directory handchecks
	$(MAKE) --no-print-directory constraintchecks
	$(MAKE) --no-print-directory clearchecks
	# a layout check that misses (exit 1) stands on signoff/pending; an error (exit 2) stops (run
	# directly, since a sub-make turns every failing status into 2)
	$(MODULE) stela.verify.layout --jobs $(JOBS) --out $(REPORTS)/layout_$(CORNER).md || [ $$? -eq 1 ]

# rewrite a committed library from its committed measurement and proof files: a cell whose proof
# missed is left out, and its rows on signoff/pending are rewritten
relib:
	rm -rf build/$(VARIANT)/lib/$(CORNER)
	$(STELA) liberty --corner $(CORNER) --out-dir build/$(VARIANT)/lib/$(CORNER) lib/$(VARIANT)/$(CORNER)/measure/*.json
	$(STELA) merge --name $(LIBNAME) --corner $(CORNER) --out lib/$(VARIANT)/$(CORNER)/$(LIBNAME).lib \
	  --measurements lib/$(VARIANT)/$(CORNER)/measure/*.json --proofs lib/$(VARIANT)/$(CORNER)/proof/*.json \
	  --pending signoff/pending --pending-name $(PENDING_NAME) -- build/$(VARIANT)/lib/$(CORNER)/*.lib

# CI sample: 3 by 3 points of the full index
sample: netlists
	$(STELA) characterise --variant extracted --corner $(CORNER) --jobs $(JOBS) --sample $(CELLS)
	$(STELA) characterise --variant plain --corner $(CORNER) --jobs $(JOBS) --sample --delay-only $(CELLS)
	for variant in extracted plain; do \
	  rm -rf build/$$variant/sample/lib/$(CORNER); \
	  $(STELA) liberty --corner $(CORNER) --out-dir build/$$variant/sample/lib/$(CORNER) \
	    $(foreach cell,$(CELLS),build/$$variant/sample/measure/$(CORNER)/$(cell).json) || exit 1; \
	done

# the sample's searches alone (ARCS picks some of them), which the planted faults rebuild
sample-searches: venv
	$(STELA) netlist --variant extracted $(CELLS)
	$(STELA) characterise --variant extracted --corner $(CORNER) --jobs $(JOBS) --sample --searches-only \
	  $(foreach arc,$(ARCS),--arc $(arc)) $(CELLS)

# two-trial proofs and the pushout property at the sample's index points, on signoff's own netlist
# (ARCS picks some of the arcs, as a planted fault's check does for the arcs that its build remade)
proof-sample:
	$(MODULE) stela.verify.proof --sample --corner $(CORNER) --jobs $(JOBS) $(foreach arc,$(ARCS),--arc $(arc)) $(CELLS)

# second simulations of the figures that signoff judges only roughly, against the committed library
handchecks: netlists
	$(MODULE) stela.verify.handchecks --variant extracted --corner $(CORNER) --jobs $(JOBS) \
	  $(foreach cell,$(CELLS),--cell $(cell)) --pending signoff/pending --out $(REPORTS)/handchecks_$(CORNER).md

# dfrtp_4's recovery and removal and sdfxtp_1's SCE setup against a second simulation of our own,
# against the committed library (edfxtp_1's DE setup and hold checks, de_setup_rise, de_setup_fall,
# de_hold_rise and de_hold_fall, join when edfxtp_1 is in the library)
constraintchecks: netlists
	$(MODULE) stela.verify.constraintchecks --variant extracted --corner $(CORNER) --jobs $(JOBS) \
	  --check recovery --check removal --check sce_setup_rise --check sce_setup_fall --out $(REPORTS)/constraintchecks_$(CORNER).md

# dfrtp_4's clear arc on both netlists against a second simulation of our own, after a long hold
clearchecks: netlists
	$(MODULE) stela.verify.clearcheck --variant extracted --variant plain --corner $(CORNER) --jobs $(JOBS) \
	  --out $(REPORTS)/clearcheck_$(CORNER).md

sample-commit: sample
	for variant in extracted plain; do \
	  mkdir -p sample/$$variant/$(CORNER); \
	  cp build/$$variant/sample/lib/$(CORNER)/*.lib sample/$$variant/$(CORNER)/; \
	done

# our own check: the fresh sample against the committed full library
compare:
	for variant in extracted plain; do \
	  $(MODULE) stela.verify.compare build/$$variant/sample/lib/$(CORNER)/*.lib \
	    --full lib/$$variant/$(CORNER)/$(LIBNAME).lib || exit 1; \
	done

# checks of the constraint decks' trial layout: clock low phase, store slews, shared reference
layout: netlists
	$(MODULE) stela.verify.layout --jobs $(JOBS) --out $(REPORTS)/layout_$(CORNER).md

# cost of one constraint table searched from an empty cache and of its row's proofs; PREVIOUS=REV
# measures that commit's code too, in a worktree under build/bench
bench: netlists
	$(MODULE) stela.verify.bench --out $(REPORTS)/bench_$(CORNER).md $(if $(PREVIOUS),--previous $(PREVIOUS))

signoff:
	signoff run signoff/stela.toml
	signoff run signoff/stela_plain.toml

clean:
	rm -rf build
