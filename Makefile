# ============================================================================
# Makefile    build, sign-off and test entry points
# ============================================================================

PYTHON  ?= python3
BLOCK   ?= dac5
CORNER  ?=
JOBS    ?= $(shell nproc)
OUT     ?= build/$(BLOCK)
POCSTEER = $(PYTHON) -m pocsteer.cli

# Device cells are cached in the project's build folder, so `make clean`
# empties the cache as well.
export POCSTEER_DEVICES ?= $(CURDIR)/build/devices

.PHONY: all install prims dac5 enclosure drc lvs pex signoff look test bench figures clean

all: signoff

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p build && touch $@

# ---------------------------------------------------------------------------
# Primitive views
# ---------------------------------------------------------------------------

# The views are built with the package in this folder, which python -m finds
# first, so a planted fault's copy builds without installing itself.
prims dac5:
	$(POCSTEER) cells --block $@ -o build/$@

# Every ringed cell goes through the enclosure check, with its own ring kind
# and spacing, because extraction does not see a missing ring. A cell drawn
# only inside a block, such as dac5's array, is read from the block's GDS.
enclosure: $(BLOCK)
	$(POCSTEER) cells --block $(BLOCK) --rings > $(OUT)/rings.txt
	test -s $(OUT)/rings.txt
	while read cell kind spacing host; do \
	  gds=$(OUT)/$${host:-$$cell}/$${host:-$$cell}.gds; \
	  $(PYTHON) -m pocsteer.checks.enclosure $$gds $$cell --kind $$kind --spacing $$spacing || exit 1; \
	done < $(OUT)/rings.txt

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------

drc lvs pex: install $(BLOCK)
	signoff run signoff/$(BLOCK).toml --only $@

# With CORNER set, every bench runs at that corner into build/look as a
# design look, so the sign-off report in build/signoff stays in place. The
# look runs no mismatch samples, and runs every bench before it names the
# ones that failed or missed a row.
signoff: install $(BLOCK)
ifeq ($(CORNER),)
	signoff run signoff/$(BLOCK).toml
else
	mkdir -p build/look
	failed=""; \
	for bench in $$($(PYTHON) -c "import tomllib; print(' '.join(b['name'] for b in tomllib.load(open('signoff/$(BLOCK).toml', 'rb')).get('bench', [])))"); do \
	  signoff sim signoff/$(BLOCK).toml $$bench --corner $(CORNER) --samples 0 --out build/look/$$bench-$(CORNER) \
	    || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "look: failed or missed a row:$$failed" >&2; exit 1; fi
endif

# ---------------------------------------------------------------------------
# Tests and benchmark
# ---------------------------------------------------------------------------

test: install
	$(PYTHON) -m pytest -q

bench: install
	$(PYTHON) -m pocsteer.benchmark

# ---------------------------------------------------------------------------
# Datasheet figures
# ---------------------------------------------------------------------------

# The pictures are committed, so neither CI nor the tests need this target.
figures: dac5
	$(PYTHON) doc/figures/dac5_floorplan.py build/dac5/dac5/dac5.gds doc/figures/dac5_floorplan.png

clean:
	rm -rf build
