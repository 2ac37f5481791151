# snorc set-up, library and checks

PYTHON ?= python3.11
# ngspice processes at a time, one a core unless JOBS is given
JOBS ?= $(shell nproc)
# corners that hold a library, each with the list of its cells
CORNERS ?= $(patsubst liberty/%/cells.txt,%,$(wildcard liberty/*_*/cells.txt))

# the CI sample's one constraint table of the flop
SAMPLE_TABLE = $$(sed 's/\#.*//' tests/cases/ci_table.txt)

VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python
SNORC := $(VENV)/bin/snorc
SPEC_CELLS := sky130_fd_sc_hd__a2bb2o_1 sky130_fd_sc_hd__mux2i_4 sky130_fd_sc_hd__fa_2 \
	sky130_fd_sc_hd__ebufn_8 sky130_fd_sc_hd__sdfxtp_1 \
	sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1

.PHONY: venv lib test extract ci-sample

# Python environment
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@echo "== $$(date +%T) venv: $(VENV) from $(PYTHON)"
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' \
		|| { echo "venv: $(PYTHON) is not Python 3.11"; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --progress-bar off -e '.[test]'
	@touch $@

# Libraries at the corners that are signed off, and the CI sample
lib: venv
	@echo "== $$(date +%T) snorc extract: cells of cells.txt"
	$(SNORC) extract $$(sed 's/#.*//' cells.txt)
	@for corner in $(CORNERS); do \
		echo "== $$(date +%T) snorc lib: liberty/$$corner/cells.txt at $$corner"; \
		$(SNORC) lib --cells liberty/$$corner/cells.txt --corner $$corner --jobs $(JOBS) || exit 1; \
	done
	@echo "== $$(date +%T) snorc lib: CI sample into liberty/sample"
	$(SNORC) lib --cells tests/cases/ci_cells.txt --corner tt_025C_1v80 --only $(SAMPLE_TABLE) --out liberty/sample --jobs $(JOBS)

# Extraction of the eight cells
extract: venv
	@echo "== $$(date +%T) snorc extract: the eight cells"
	$(SNORC) extract $(SPEC_CELLS)

# CI sample, compared by [[rebuilt]]
ci-sample: extract
	@echo "== $$(date +%T) snorc lib: CI sample into build/rebuilt"
	$(SNORC) lib --cells tests/cases/ci_cells.txt --corner tt_025C_1v80 --only $(SAMPLE_TABLE) --out build/rebuilt --jobs $(JOBS)

# Tests and sign-off
# pytest's exit code 5 (no test collected) stops make like any other failure.
test: venv
	@echo "== $$(date +%T) pytest"
	$(VENV_PYTHON) -m pytest -ra
	@$(MAKE) --no-print-directory ci-sample
	@echo "== $$(date +%T) constraint gate on the rebuilt CI sample and the corner libraries"
	$(VENV_PYTHON) -m snorc.char.constraintcheck --jobs $(JOBS) build/rebuilt/*/*.lib $(foreach corner,$(CORNERS),liberty/$(corner)/*.lib)
	@echo "== $$(date +%T) OpenSTA reading and Yosys mapping of every Liberty written"
	$(VENV_PYTHON) -m snorc.maptest $$(ls build/rebuilt/*/*.lib $(foreach corner,$(CORNERS),liberty/$(corner)/*.lib) 2>/dev/null)
	@echo "== $$(date +%T) signoff run signoff/snorc.toml"
	@status=0; signoff run signoff/snorc.toml || status=$$?; \
		echo "== signoff/pending"; cat signoff/pending; \
		echo "signoff: exit status $$status"; exit $$status
