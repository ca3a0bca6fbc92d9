# ============================================================================
# Makefile    build, sign-off and test entry points
# ============================================================================

PYTHON  ?= python3
BLOCK   ?= prims
CORNER  ?=
JOBS    ?= $(shell nproc)
OUT     ?= build/prims
POCSTEER = $(PYTHON) -m pocsteer.cli

.PHONY: all install prims enclosure drc lvs pex signoff look test bench clean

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
	$(POCSTEER) prim unitarray --units 31 --groups 8,8,8,4,2,1 --name cs31seg -o $(OUT)/cs31seg
	$(POCSTEER) prim unitarray --units 127 -o $(OUT)/cs127
	$(POCSTEER) prim swpair --w 4u --l 0.45u --fingers 4 --flavour hv --name sw1hv -o $(OUT)/sw1hv
	$(POCSTEER) prim ring --kind ntap --name ringn -o $(OUT)/ringn

# Every ringed layout goes through the enclosure check, because extraction
# does not see a missing ring.
enclosure: prims
	for cell in cs31 sw1 ring cs31seg cs127 sw1hv; do \
	  $(PYTHON) -m pocsteer.checks.enclosure $(OUT)/$$cell/$$cell.gds $$cell || exit 1; \
	done
	$(PYTHON) -m pocsteer.checks.enclosure $(OUT)/ringn/ringn.gds ringn --kind ntap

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
	for bench in $$($(PYTHON) -c "import tomllib; print(' '.join(b['name'] for b in tomllib.load(open('signoff/$(BLOCK).toml', 'rb')).get('bench', [])))"); do \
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
