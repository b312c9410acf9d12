PYTHON ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONPATH := $(CURDIR)

CELLS = hbt_array_16 mirror_p_1to1 mirror_n_1to1
SCHEMATICS = muldiv
SOURCES = $(wildcard turlix/*.py turlix/layout/*.py designs/*.py)

SPICE = $(CELLS:%=build/spice/%.spice) $(SCHEMATICS:%=build/spice/%.spice)
GDS = $(CELLS:%=build/gds/%.gds)

.PHONY: all spice gds sizing test lock check-guard signoff clean

all: spice gds sizing

spice: $(SPICE)
gds: $(GDS)

build/spice/%.spice: $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) -m turlix.netlist $* -o $@

build/gds/%.gds: $(SOURCES)
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r turlix/layout/build.py -rd cell=$* -rd out=$@

sizing: build/primitives/sizing.md build/muldiv/sizing.md

build/primitives/sizing.md: $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) -m turlix.sizing -o $@

build/muldiv/sizing.md: $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) -m turlix.sizing --cell muldiv -o $@

check-guard: build/gds/hbt_array_16.gds
	$(PYTHON) -m turlix.rules.guard $<

test:
	$(PYTHON) -m pytest -q tests

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: all
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/muldiv.toml

clean:
	rm -rf build
