PYTHON ?= python3
BLOCKS := tvc
DESIGNS := $(filter-out $(BLOCKS:%=designs/%.toml), $(wildcard designs/*.toml))
CELLS := $(basename $(notdir $(DESIGNS)))
NETLISTS := $(BLOCKS:%=build/spice/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard petrel/*.py petrel/templates/*.j2)
CONFIGS := primitives tvc

.PHONY: all setup layouts check-layout check-hand check-wiring test signoff clean
.DELETE_ON_ERROR:

all: signoff

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

layouts: $(GDS) $(NETLISTS)

build/gds/%.gds: designs/%.toml $(SOURCES) | build/.setup
	$(PYTHON) -m petrel.build $<

build/spice/%.spice: designs/%.toml $(DESIGNS) $(SOURCES) | build/.setup
	$(PYTHON) -m petrel.build $<

check-layout: layouts
	$(PYTHON) -m petrel.layoutcheck $(GDS)

test: layouts
	$(PYTHON) -m pytest tests -q

signoff: layouts
	status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

check-hand:
	$(PYTHON) -m petrel.handcalc build/signoff/primitives/spec/values.csv

check-wiring:
	$(PYTHON) -m petrel.wiring build/signoff/primitives/netlists

clean:
	rm -rf build
