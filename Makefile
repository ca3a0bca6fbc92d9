# ============================================================================
# Makefile    build, sign-off and test entry points
# ============================================================================

PYTHON  ?= python3
BLOCK   ?= prims
CORNER  ?=
JOBS    ?= $(shell nproc)
OUT     ?= build/prims
POCSTEER = $(PYTHON) -m pocsteer.cli

.PHONY: all install prims drc lvs pex signoff look test bench clean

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

prims: install
	$(POCSTEER) prim unitarray --units 31 --pattern centroid --dummies 1 --ring ptap -o $(OUT)/cs31
	$(POCSTEER) prim swpair --w 2u --l 0.13u --fingers 4 -o $(OUT)/sw1
	$(POCSTEER) prim ring --kind ptap -o $(OUT)/ring

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------

drc lvs pex: prims
	signoff run signoff/$(BLOCK).toml --only $@

# With CORNER set, every bench runs at that corner into build/look as a
# design look, so the sign-off report in build/signoff stays in place.
signoff: prims
ifeq ($(CORNER),)
	signoff run signoff/$(BLOCK).toml
else
	mkdir -p build/look
	for bench in $$(sed -n 's/^name *= *"\(.*\)"/\1/p' signoff/$(BLOCK).toml | tail -n +2); do \
	  signoff sim signoff/$(BLOCK).toml $$bench --corner $(CORNER) --out build/look/$$bench-$(CORNER) || exit 1; \
	done
endif

# ---------------------------------------------------------------------------
# Tests and benchmark
# ---------------------------------------------------------------------------

test: install
	$(PYTHON) -m pytest -q

bench: install
	$(PYTHON) -m pocsteer.benchmark

clean:
	rm -rf build
