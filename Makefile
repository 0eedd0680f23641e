# ==============================================================================
# Makefile - ROAN build, tests and sign-off
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

.PHONY: all converter bench check test signoff pending ramp clean

all: check

# ------------------------------------------------------------------------------
# main job: the whole converter at one corner, codes and error
# ------------------------------------------------------------------------------
converter: tests/cases/ramp64.inc
	$(SIGNOFF) sim signoff/roan.toml converter --corner $(CORNER)
	@cat build/signoff/roan.sim.converter/spec/converter/$(CORNER)/codes.txt

# one bench at one corner: make bench BENCH=ota_loop CORNER=ss
bench:
	$(SIGNOFF) sim signoff/roan.toml $(BENCH) --corner $(CORNER)

tests/cases/ramp64.inc: tests/cases/gen_ramp.py
	$(PYTHON) tests/cases/gen_ramp.py --out $@

# ------------------------------------------------------------------------------
# drawn stage 1: build/layout/mdac1_core.gds and mdac1.gds from the script
# ------------------------------------------------------------------------------
.PHONY: layout
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/mdac1.py --out build/layout

# ------------------------------------------------------------------------------
# tests: own tests, then sign-off of every configuration, then the open items
# ------------------------------------------------------------------------------
check: test signoff pending

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff:
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
