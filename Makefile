PYTHON ?= python3
JOBS ?= 2

.PHONY: all netlist layout signoff test clean

all: netlist layout

netlist:
	$(PYTHON) -m tairo.build netlist

layout:
	$(PYTHON) -m tairo.build layout --jobs $(JOBS)

# Both configurations run even when the first fails
signoff: netlist layout
	status=0; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/column.toml || status=1; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
