PYTHON ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONPATH := $(CURDIR)

CELLS = hbt_array_16 mirror_p_1to1 mirror_n_1to1 muldiv
SOURCES = $(wildcard turlix/*.py turlix/layout/*.py designs/*.py)

SPICE = $(CELLS:%=build/spice/%.spice)
GDS = $(CELLS:%=build/gds/%.gds)
INSTALLED = build/installed.stamp

.PHONY: all spice gds sizing test lock check-guard signoff clean

all: spice gds sizing

spice: $(SPICE)
gds: $(GDS)

build/spice/%.spice: $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) -m turlix.netlist $* -o $@

# the kit's PCell library writes its preprocessed modules under TMPDIR by fixed
# names, so two layouts built at once (parallel make, signoff's fault builds) each
# take a folder of their own
build/gds/%.gds: $(SOURCES)
	@mkdir -p $(@D)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -zz -r turlix/layout/build.py -rd cell=$* -rd out=$@; \
	status=$$?; rm -rf $$tmp; exit $$status

sizing: build/primitives/sizing.md build/muldiv/sizing.md

build/primitives/sizing.md: $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) -m turlix.sizing -o $@

build/muldiv/sizing.md: $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) -m turlix.sizing --cell muldiv -o $@

# the package with its test extras, into the interpreter that make uses
$(INSTALLED): pyproject.toml
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q -e ".[test]"
	@touch $@

check-guard: build/gds/hbt_array_16.gds build/gds/muldiv.gds
	$(PYTHON) -m turlix.rules.guard build/gds/hbt_array_16.gds
	$(PYTHON) -m turlix.rules.guard build/gds/muldiv.gds

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: $(INSTALLED) all
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/muldiv.toml

clean:
	rm -rf build
