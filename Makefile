PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists array test pytest signoff clean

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

# Main job: the whole macro at the typical corner
array: netlists
	signoff sim signoff/numsense.toml array --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
