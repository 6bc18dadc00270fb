# ============================================================================
# Makefile  Olive library flow
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/olive.toml
CELLS   := $(basename $(notdir $(wildcard cells/*.toml)))

.PHONY: all gds lef extract signoff test clean

all: signoff

# ----------------------------------------------------------------------------
# Layout and abstracts
# ----------------------------------------------------------------------------
gds:
	$(PYTHON) -m olive gds $(CELLS)

lef: gds
	$(PYTHON) -m olive lef $(CELLS)

# ----------------------------------------------------------------------------
# Extraction and sign-off
# ----------------------------------------------------------------------------
extract: gds
	$(SIGNOFF) extract $(CONFIG)

signoff: lef
	$(SIGNOFF) run $(CONFIG)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
