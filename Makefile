PYTHON ?= python3
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := chain conveyor outbuf trim readpath
GDS := $(BLOCKS:%=build/gds/%.gds)

.DELETE_ON_ERROR:

.PHONY: all netlists layout rules wires array crossings access-mismatch calibration flow datasheet-plots test pytest signoff clean

all: netlists

netlists: spice/array.spice benches/group.spice spice/numsense.spice \
  spice/rowdec.spice spice/coldec.spice spice/trimsel.spice benches/decoders.sp

spice/array.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py $@

benches/group.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py --group $@

spice/numsense.spice: scripts/gen_top.py
	$(PYTHON) scripts/gen_top.py $@

spice/rowdec.spice spice/coldec.spice spice/trimsel.spice benches/decoders.sp &: scripts/gen_decoders.py
	$(PYTHON) scripts/gen_decoders.py

# The read path and its blocks, drawn from the kit's PCells
layout: $(GDS)

$(GDS) &: layout/readpath.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/readpath.py

doc/readpath.png: layout/readpath.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/readpath.py --png $@

# The bit cell, drawn from plain layers, and a block of 3 x 3 mirrored cells that checks their abutment
BITCELL_GDS := build/gds/bitcell.gds build/gds/bitcell_tile.gds
layout: $(BITCELL_GDS)

$(BITCELL_GDS) &: layout/bitcell.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/bitcell.py

doc/bitcell.png: layout/bitcell.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/bitcell.py --png $@

# LU.b and the wide-metal spacing, measured apart from the kit's deck
rules: layout
	$(PYTHON) layout/rules.py $(GDS) $(BITCELL_GDS)

# Extracted wire of the read path against its budget
wires: layout
	signoff extract signoff/readpath.toml readpath
	$(PYTHON) scripts/wires.py build/extracted/readpath.spice

# Main job: the whole macro at the typical corner
array: netlists layout
	signoff sim signoff/numsense.toml array --corner tt

# Calibration controller through ORFS to detailed routing, with its slacks at the slow and fast corners
flow:
	$(PYTHON) flow/run.py build/flow

doc/calibration_flow.png: flow/render.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) flow/render.py build/flow/results/ihp-sg13g2/numsense_cal/base/6_final.gds $@

# Shortest bench of each block at the crossings of the ranges, two simulations at a time, outside CI
crossings: netlists layout
	$(PYTHON) scripts/crossings.py -j 2

# Access at each sample's best trim code, ten mismatch samples at ss and ff, outside CI
# The table is printed even where the row is missed, and the target then fails with signoff's status.
access-mismatch: layout
	@status=0; signoff sim mismatch/access.toml access_mismatch --corner ss,ff -j 2 --out build/mismatch || status=$$?; \
	$(PYTHON) scripts/access_mismatch_table.py build/mismatch/spec/access_mismatch && exit $$status

# Calibration search of 1,000 offsets a corner on the read path model, outside CI
OFFSET_RUNS ?= build/signoff/numsense/spec/offset
OFFSET_SOURCE ?= the signoff run in $(OFFSET_RUNS)

calibration:
	$(PYTHON) scripts/calibration.py $(OFFSET_RUNS) --source "$(OFFSET_SOURCE)" --note doc/calibration.rst

# Plots of the datasheet from a signoff run (matplotlib, from requirements-doc.txt)
SIGNOFF_RUN ?= build/signoff/numsense/spec
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py $(SIGNOFF_RUN) --out doc

test: pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
