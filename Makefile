PYTHON ?= python3
# The layout rule check needs the klayout module
PYTHON_EXE ?= python3
JOBS ?= 2

.PHONY: all study sizing crosscheck netlist layout core rules signoff mc test clean

all: netlist layout

# The sizing study writes build/sizing. make sizing also installs its sizes as
# design/sizes.toml, and the cross-check's summary is committed as
# doc/sizing_crosscheck.rst. signoff's [[rebuilt]] holds both equal to fresh ones.
study:
	$(PYTHON) -m tairo.sizing.study --jobs $(JOBS)

sizing:
	$(PYTHON) -m tairo.sizing.study --jobs $(JOBS) --install

crosscheck: study netlist
	$(PYTHON) -m tairo.sizing.crosscheck --predictions build/sizing/predictions.json --jobs $(JOBS) --table build/sizing/crosscheck.rst --summary build/sizing/crosscheck_summary.rst --noise-table build/sizing/crosscheck_noise.rst

netlist:
	$(PYTHON) -m tairo.flow.build netlist

layout:
	$(PYTHON) -m tairo.flow.build layout --jobs $(JOBS)

# The netlists and the column's layouts alone, for the column's faults
core: netlist
	$(PYTHON) -m tairo.flow.build layout --cells pixel colload readout_core

# Tap rings and end dummies on every GDS of build/gds (doc/layout_rules.rst)
rules:
	@set -- build/gds/*.gds; \
	if [ ! -f "$$1" ]; then echo "rules: no GDS in build/gds; run make layout first" >&2; exit 1; fi; \
	$(PYTHON_EXE) -m tairo.checks.layout_rules "$$@"

# The rule check and both configurations run even when one fails
signoff: crosscheck layout
	status=0; \
	$(MAKE) rules || status=1; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/column.toml || status=1; \
	exit $$status

# Mismatch samples of the offset bench on the extracted core, at the typical
# corner that signoff takes for the offset_sigma row. Not part of CI.
MC_SAMPLES ?= 300
MC_COMMAND = signoff sim signoff/column.toml offset --samples $(MC_SAMPLES) -j $(JOBS) --out build/mc
mc: netlist layout
	$(MC_COMMAND)
	$(PYTHON) -m tairo.checks.offset build/mc/spec/offset --samples $(MC_SAMPLES) --command "$(MC_COMMAND)" --report doc/offset_mc.txt

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
