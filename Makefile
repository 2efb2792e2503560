KITS := sky130
VENV := .venv
PYTHON := $(VENV)/bin/python

.PHONY: all build signoff test views clean

all: build signoff

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

build: $(VENV)/installed
	$(foreach kit,$(KITS),$(PYTHON) -m necova.cli build $(kit) &&) true

signoff: build
	$(foreach kit,$(KITS),signoff run signoff/vdba_$(kit).toml &&) true

test: $(VENV)/installed
	$(PYTHON) -m pytest -q

# committed abstracts, compared with the built ones by signoff's rebuilt check
views: build
	$(foreach kit,$(KITS),cp build/$(kit)/dtpair.lef views/$(kit)/dtpair.lef &&) true

clean:
	rm -rf build
