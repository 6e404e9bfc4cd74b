# ---------------------------------------------------------------------------
# Makefile   hub-radix build and sign-off flow
# ---------------------------------------------------------------------------

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

VENV  := .venv
PY    := $(VENV)/bin/python
STAMP := $(VENV)/installed.stamp

.PHONY: all netlists layout views signoff costs test clean

all: netlists layout signoff

# ===========================================================================
# Environment
# ===========================================================================

$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# ===========================================================================
# Build
# ===========================================================================

netlists: $(STAMP)
	$(PY) -m hubradix.netlist

layout: $(STAMP)
	$(PY) -m hubradix.layout

# committed copies, held to the built ones by signoff's rebuilt check
views: netlists
	cp build/views/cm_stage.spice views/cm_stage.spice

# ===========================================================================
# Checks
# ===========================================================================

signoff: $(STAMP) netlists layout
	signoff run signoff/stage.toml

# cost table of the last signoff run (doc/cost.rst, generated) and the
# ngspice user time of its spec and fault groups
costs: $(STAMP)
	$(PY) -m hubradix.cost

test: $(STAMP)
	$(PY) -m pytest -q tests

clean:
	rm -rf build
