PYTHON ?= python3

.PHONY: all install build test checks signoff clean

RING_CELLS = prim_ring_n prim_ring_p

all: install build

install:
	$(PYTHON) -m pip install --quiet --no-cache-dir --editable .

# the tile's schematic is typed out from its contents on every build
build:
	$(PYTHON) cells/rom_bittile.py
	$(PYTHON) -m goarom.build

test:
	$(PYTHON) -m pytest -q

checks:
	$(PYTHON) -m goarom.checks.rings $(RING_CELLS)

signoff:
	signoff run signoff/rom256x8.toml

clean:
	rm -rf build
