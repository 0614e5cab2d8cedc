PYTHON ?= python3

.PHONY: all install build timing views lef checks-layout checks-resim checks-delays cell-benches test checks optimise signoff signoff-jobs clean

MUX_CELLS = rom_colmux2 rom_colmux rom_colmux8

BENCH_CELLS = rom_predec rom_rowdec rom_wldrv rom_precharge rom_bittile rom_ctrl rom_blocken rom_sense rom_colmux \
	rom_colmux8 rom_colmux2 rom_rowdec2 rom_selbuf

all: install build views cell-benches

install:
	$(PYTHON) -m pip install --quiet --no-cache-dir --editable .

# the tile's schematic is typed out from its contents on every build; goarom.rom.hrhc copies the critical path and
# extracts it in the kit's hrhc Magic style, about 20 s
build:
	$(PYTHON) cells/rom_bittile.py
	$(PYTHON) -m goarom.build
	$(PYTHON) -m goarom.rom.netlist rom/rom16x16.toml rom/rom256x8.toml
	$(PYTHON) -m goarom.rom.macro rom/rom16x16.toml rom/rom256x8.toml
	$(PYTHON) -m goarom.rom.hrhc
	$(PYTHON) -m goarom.rom.pattern deck
	$(PYTHON) -m goarom.rom.read deck
	$(PYTHON) -m goarom.rom.power deck
	$(PYTHON) -m goarom.rom.access deck
	$(PYTHON) -m goarom.rom.margin

# signoff's rebuilt check compares the committed LEFs in lef/ with these; make lef renews the committed ones
views:
	$(PYTHON) -m goarom.views.lef rom256x8 rom16x16 --out build/lef

lef: views
	cp build/lef/rom256x8.lef build/lef/rom16x16.lef lef/

# cell benches run on the netlists that signoff extracts, one run per core that the run may use
cell-benches:
	signoff extract signoff/rom256x8.toml $(BENCH_CELLS)
	$(PYTHON) -m goarom.characterise --workers $(TEST_WORKERS)

# the tests share the cores that the run may use, one ngspice thread each; nproc would follow OMP_NUM_THREADS
TEST_WORKERS ?= $(shell $(PYTHON) -c "import os; print(len(os.sched_getaffinity(0)))")
# worksteal keeps both workers busy to the end, since the three decoder-check tests take minutes each
test:
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) --dist worksteal

# the three checks run at once; .ci/run runs them beside the tests
checks:
	$(MAKE) -j3 --output-sync=target checks-layout checks-resim checks-delays

checks-layout:
	$(PYTHON) -m goarom.checks.rings
	$(PYTHON) -m goarom.checks.layers build/gds/*.gds
	$(PYTHON) -m goarom.checks.colmux $(MUX_CELLS)
	$(PYTHON) -m goarom.checks.decoder rom/rom256x8.toml --layout build/gds
	$(PYTHON) -m goarom.rom.dump rom/rom16x16.toml build/gds/rom16x16.gds --check
	$(PYTHON) -m goarom.rom.dump rom/rom256x8.toml build/gds/rom256x8.gds --check

checks-resim:
	$(PYTHON) -m goarom.opt.resim
	$(PYTHON) -m goarom.opt.hand

# the critical path against the macro at tt 27 C, both extracted with resistance; a folder of its own for
# signoff's logs, because the default one is emptied first
checks-delays:
	signoff extract signoff/rom256x8.toml rom256x8 rom256x8_path -D extraction=rc --to build/extracted_rc \
		--out build/signoff/extract_rc
	$(PYTHON) -m goarom.rom.delays --extracted build/extracted_rc --out build/delays --workers 2

# the datasheet timing, searched on the RC path at ss, 1.14 V and written to rom/rom256x8_timing.toml and
# reports/timing.md; not in CI, so the benches are typed out again after it
timing:
	signoff extract signoff/rom256x8.toml rom256x8_path --to build/extracted_rc --out build/signoff/extract_path
	$(PYTHON) -m goarom.rom.timing search --workers $(TEST_WORKERS)
	$(PYTHON) -m goarom.rom.leak --extracted build/extracted_rc/rom256x8_path.spice --workers $(TEST_WORKERS)
	$(PYTHON) -m goarom.rom.timing datasheet --workers $(TEST_WORKERS) --leak build/leak/leak.json
	$(PYTHON) -m goarom.rom.read deck
	$(PYTHON) -m goarom.rom.access deck
	$(PYTHON) -m goarom.rom.margin

# the search took 159 minutes with nine workers on eight cores; CI runs only the re-simulation in checks
WORKERS ?= 2
optimise:
	$(PYTHON) -m goarom.opt --workers $(WORKERS)

# an RC run of the critical path holds up to 3 GiB, so signoff gets no more runs than cores or memory allows
SIGNOFF_JOBS ?= $(shell $(PYTHON) -m goarom.jobs)
signoff-jobs:
	@echo $(SIGNOFF_JOBS)

signoff:
	signoff run signoff/rom256x8.toml -j $(SIGNOFF_JOBS)

clean:
	rm -rf build
