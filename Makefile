# ==============================================================================
# Makefile   flow of the lanbiquad sizing tool
# ==============================================================================

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

PYTHON ?= python3.11
STAMP  := build/setup.stamp
POINT  := build/design/biquad.json
QUADS  := czarnul_quad_f0 czarnul_quad_q
CELLS  := $(QUADS:%=cells/%.spice)
GDS    := $(QUADS:%=build/gds/%.gds)

.PHONY: all setup lock point netlists layout check-rings test pytest signoff clean

all: netlists layout

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@mkdir -p $(dir $(STAMP)) && touch $(STAMP)

$(STAMP): requirements.txt
	@$(MAKE) --no-print-directory setup

lock:
	@if [ -d ../shared/lock ]; then rsync -rl --exclude pending ../shared/lock/ . ; \
	else echo "lock: no ../shared/lock beside this project, keeping the committed copy"; fi

# ------------------------------------------------------------------------------
# Design point, netlists, layout
# ------------------------------------------------------------------------------

point: $(POINT)

$(POINT): design/biquad.toml lanbiquad/design.py | $(STAMP)
	$(PYTHON) -m lanbiquad point design/biquad.toml -o $@

netlists: $(CELLS)

$(CELLS) &: $(POINT) lanbiquad/netlist.py
	$(PYTHON) -m lanbiquad netlists $(POINT) -o cells

layout: $(GDS)

$(GDS) &: $(POINT) lanbiquad/netlist.py lanbiquad/kit.py $(wildcard lanbiquad/layout/*.py)
	$(PYTHON) -m lanbiquad layout $(POINT) -o build/gds

check-rings: $(GDS)
	$(PYTHON) -m lanbiquad check-rings $(GDS)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/biquad.toml

clean:
	rm -rf build
