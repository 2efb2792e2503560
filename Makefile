KITS := sky130 sg13g2
TABLE_KITS := sky130 sg13g2
DESIGN_KITS := sky130 sg13g2
VENV := .venv
PYTHON := $(VENV)/bin/python
TABLE_SOURCES := necova/gmid.py necova/spice.py necova/kits/__init__.py

SIZING_SOURCES := necova/vdba.py necova/vdba_sizing.py necova/predict.py necova/buffer.py necova/sizing.py \
	necova/equations.py

.PHONY: all build signoff tables designs netlists test views datasheets check-datasheets clean

all: build signoff

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

build: $(VENV)/installed netlists
	$(foreach kit,$(KITS),$(PYTHON) -m necova.cli build $(kit) &&) true
	$(foreach kit,$(KITS),$(PYTHON) -m necova.cli check wells $(kit) &&) true
	$(PYTHON) -m necova.cli check ihp

# VDBA netlists from the committed design records; signoff runs the benches on them
netlists: $(foreach kit,$(DESIGN_KITS),build/$(kit)/vdba.spice)

build/%/vdba.spice: designs/vdba_%.toml $(VENV)/installed necova/vdba.py necova/circuit.py necova/kits/__init__.py \
		necova/kits/%.py
	$(PYTHON) -m necova.cli netlist $*

signoff: build designs
	$(foreach kit,$(DESIGN_KITS),signoff run signoff/vdba_$(kit).toml &&) true

# gm/ID tables, one ngspice run for each process corner of a kit
tables: $(foreach kit,$(TABLE_KITS),build/gmid/$(kit)/done)

build/gmid/%/done: $(VENV)/installed $(TABLE_SOURCES) necova/kits/%.py
	$(PYTHON) -m necova.cli tables $*
	$(PYTHON) -m necova.cli tables $* --summary
	touch $@

# design records from the sizing tool; the committed ones under designs/ are compared by signoff
designs: $(foreach kit,$(DESIGN_KITS),build/designs/vdba_$(kit).toml)

build/designs/vdba_%.toml: build/gmid/%/done $(SIZING_SOURCES) necova/kits/%.py signoff/vdba_%.limits.toml
	$(PYTHON) -m necova.cli size $*

test: $(VENV)/installed tables
	$(PYTHON) -m pytest -q

# committed abstracts and schematic netlists, compared with the built ones by signoff's rebuilt check
views: build designs
	$(foreach kit,$(KITS),cp build/$(kit)/dtpair.lef build/$(kit)/vdba.lef build/$(kit)/vdba.spice views/$(kit)/ &&) true
	$(foreach kit,$(DESIGN_KITS),cp build/designs/vdba_$(kit).toml designs/vdba_$(kit).toml &&) true

# datasheets from each kit's last signoff run; check-datasheets writes them again into build/doc and compares
datasheets:
	$(foreach kit,$(DESIGN_KITS),$(PYTHON) -m necova.cli datasheet $(kit) &&) true

check-datasheets:
	$(foreach kit,$(DESIGN_KITS),$(PYTHON) -m necova.cli datasheet $(kit) --check &&) true

clean:
	rm -rf build
