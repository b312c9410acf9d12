PYTHON ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONPATH := $(CURDIR)

# muldiv_row_major is muldiv with its array in row-major order, the gradient test's
# reference; it is built and passes the kit deck's LVS, but is never shipped
CELLS = hbt_array_16 mirror_p_1to1 mirror_n_1to1 muldiv muldiv_row_major
SOURCES = $(wildcard turlix/*.py turlix/layout/*.py turlix/sizing/*.py designs/*.py)

# cells with a translinear loop, whose area factor and centroids are checked
LOOP_CELLS = hbt_array_16 muldiv

SPICE = $(CELLS:%=build/spice/%.spice)
LVS_VIEWS = $(CELLS:%=build/lvs/%.cdl)
GDS = $(CELLS:%=build/gds/%.gds)
INSTALLED = build/installed.stamp

.PHONY: all spice lvs-views gds picture sizing test lock check-guard klayout-lvs check-lambda check-centroid \
	check-latchup check-wide-metal check-returns gradient-inputs gradient-forms reference-table merge-study ledger \
	signoff clean

all: spice lvs-views gds picture sizing

spice: $(SPICE)
lvs-views: $(LVS_VIEWS)
gds: $(GDS)

build/spice/%.spice: $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) -m turlix.netlist $* -o $@

# the view that the kit's KLayout deck compares: M, Q, R and C lines in place of X lines
build/lvs/%.cdl: $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) -m turlix.netlist $* --lvs -o $@

# the kit's PCell library writes its preprocessed modules under TMPDIR by fixed
# names, so two layouts built at once (parallel make, signoff's fault builds) each
# take a folder of their own
build/gds/%.gds: $(SOURCES)
	@mkdir -p $(@D)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -zz -r turlix/layout/build.py -rd cell=$* -rd out=$@; \
	status=$$?; rm -rf $$tmp; exit $$status

# a picture of the block with the kit's layer colours, drawn by klayout without a display
picture: build/gds/muldiv.png

build/gds/%.png: build/gds/%.gds turlix/layout/picture.py
	$(KLAYOUT) -zz -r turlix/layout/picture.py -rd gds=$< -rd out=$@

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

# own measurements of LU.b and the wide-metal spacing rules on every cell
check-latchup: $(GDS)
	status=0; for cell in $(CELLS); do \
	    $(PYTHON) -m turlix.rules.latchup build/gds/$$cell.gds || status=1; \
	done; exit $$status

check-wide-metal: $(GDS)
	status=0; for cell in $(CELLS); do \
	    $(PYTHON) -m turlix.rules.wide_metal build/gds/$$cell.gds || status=1; \
	done; exit $$status

# emitter and base returns of the loop: hbt_array_16 to its pins, muldiv to the edge of
# its array group, where the loop nets leave the array for the rest of the block; numpy
# keeps to one thread, because its solves are small and CI shares two cores
check-returns: build/gds/hbt_array_16.gds build/gds/muldiv.gds
	status=0; export OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1; \
	$(PYTHON) -m turlix.rules.returns build/gds/hbt_array_16.gds || status=1; \
	$(PYTHON) -m turlix.rules.returns build/gds/muldiv.gds --floorplan build/gds/muldiv.floorplan.md \
	    --group array || status=1; \
	exit $$status

# LVS with the kit's KLayout deck in compare mode, run with --no_simplify; its folder
# keeps the extracted netlist and database that the area-factor and centroid rules read,
# and the stamp is written only on a match
build/lvs/%/match: build/gds/%.gds build/lvs/%.cdl
	$(PYTHON) -m turlix.rules.kit_lvs $* --layout build/gds/$*.gds --netlist build/lvs/$*.cdl --run-dir build/lvs/$*
	@touch $@

klayout-lvs: $(CELLS:%=build/lvs/%/match)

check-lambda: $(LOOP_CELLS:%=build/lvs/%/match)
	status=0; for cell in $(LOOP_CELLS); do \
	    $(PYTHON) -m turlix.rules.area_factor $$cell build/lvs/$$cell/$${cell}_extracted.cir || status=1; \
	done; exit $$status

check-centroid: $(LOOP_CELLS:%=build/lvs/%/match)
	status=0; for cell in $(LOOP_CELLS); do \
	    $(PYTHON) -m turlix.rules.centroid $$cell build/lvs/$$cell/$$cell.lvsdb || status=1; \
	done; exit $$status

# the gradient bench reads the unit positions of both placements from the kit deck's databases
gradient-inputs: build/lvs/muldiv/match build/lvs/muldiv_row_major/match

# the gradient bench at tt, then its copy in both forms (merged, and every unit on its own
# line) on the header and netlist of that run; run once, outside CI, because the per-unit
# form grows with the unit count
FORMS = build/gradient_forms
FORMS_RUN = build/signoff/muldiv.sim.gradient/spec/gradient/tt
gradient-forms: $(INSTALLED) gradient-inputs
	$(SIGNOFF) sim signoff/muldiv.toml gradient --corner tt
	rm -rf $(FORMS) && mkdir -p $(FORMS) && cp $(FORMS_RUN)/header.spice $(FORMS_RUN)/cells.spice $(FORMS)/
	SIGNOFF_HEADER=$(CURDIR)/$(FORMS)/header.spice SIGNOFF_NETLIST=$(FORMS)/cells.spice SIGNOFF_DIR=$(FORMS) \
	PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice \
	    $(PYTHON) -m turlix.gradient --forms

# the reference model against the transfer runs of the last signoff run, a column a corner
CORNERS = tt ss_wcs_cold ss_wcs_hot ff_bcs_cold ff_bcs_hot
reference-table: build/lvs/muldiv/match
	$(PYTHON) -m turlix.reference muldiv build/lvs/muldiv/muldiv_extracted.cir -o build/muldiv/reference.rst \
	    $(foreach corner,$(CORNERS),--transfer $(corner)=build/signoff/muldiv/spec/transfer/$(corner)/transfer.dat)

# CPU-minutes of the last run of .ci/run, from its step times and signoff's run folders
ledger:
	$(PYTHON) -m turlix.ledger build/ci/steps.tsv -o build/ci/ledger.rst

# 200 mismatch samples of the mid bench on the merged copy, then the same headers on the
# unmerged netlist and with the HBT draws off in both copies; run once, outside CI
STUDY = build/merge_study
merge-study: $(INSTALLED)
	$(SIGNOFF) sim signoff/muldiv.toml mid --samples 200
	rm -rf $(STUDY) && mkdir -p $(STUDY) && cp -r build/signoff/muldiv.sim.mid/spec/mid $(STUDY)/samples
	$(PYTHON) -m turlix.bench.merge_study $(STUDY)/samples -o $(STUDY)/runs --workers 6

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: $(INSTALLED) all gradient-inputs
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/muldiv.toml

clean:
	rm -rf build
