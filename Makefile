# ============================================================================
# Makefile  Olive library flow
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/olive.toml
CELLS   := $(basename $(notdir $(wildcard cells/*.toml)))

.PHONY: all gds lef extract signoff test clean clean-cells rules-doc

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
# Rule table probe
# ----------------------------------------------------------------------------
rules-doc:
	$(PYTHON) -m olive probe --doc doc/rules.rst

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

clean-cells:
	rm -rf build/gds build/lef build/signoff build/extracted

clean:
	rm -rf build
