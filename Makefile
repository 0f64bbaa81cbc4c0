PYTHON ?= python3
BLOCKS := tvc opamp tvc_buffered
# blocks with a schematic and no layout yet
SCHEMATICS := opamp_folded
DESIGNS := $(filter-out $(BLOCKS:%=designs/%.toml) $(SCHEMATICS:%=designs/%.toml), $(wildcard designs/*.toml))
CELLS := $(basename $(notdir $(DESIGNS)))
NETLISTS := $(BLOCKS:%=build/spice/%.spice)
SCHEMATIC_NETLISTS := $(SCHEMATICS:%=build/spice/%.spice)
MODELS := build/osdi/tvc.osdi
GDS := $(CELLS:%=build/gds/%.gds)
BLOCK_GDS := $(BLOCKS:%=build/gds/%.gds)
LEFS := $(BLOCKS:%=build/lef/%.lef)
# the converter as extracted, under its own name, for the op-amp's start-up bench
EXTRACTED := build/extracted/tvc_extracted.spice
SOURCES := $(wildcard petrel/*.py petrel/templates/*.j2)
CONFIGS := primitives tvc opamp tvc_buffered opamp_folded
# the folded-cascode op-amp runs the Miller op-amp's benches, with its own cell in the op-amp's place
FOLDED_BENCHES := $(patsubst benches/opamp/%.sp,build/benches/opamp_folded/%.sp,$(wildcard benches/opamp/*.sp))

.PHONY: all setup layouts primitives check-primitives check-layout check-hand check-wiring check-ir check-opamp check-opamp-folded check-buffered test signoff mc500 clean
.DELETE_ON_ERROR:

all: signoff

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

layouts: $(GDS) $(BLOCK_GDS) $(NETLISTS) $(SCHEMATIC_NETLISTS) $(MODELS) $(LEFS) $(FOLDED_BENCHES)

# each deck's one instance of the op-amp is renamed; the deck is otherwise the Miller op-amp's
$(FOLDED_BENCHES): build/benches/opamp_folded/%.sp: benches/opamp/%.sp
	mkdir -p $(@D)
	sed -e '1a * written by make from $<, with opamp_folded in the op-amp'"'"'s place' \
		-e 's/^\(xopamp .*\) opamp$$/\1 opamp_folded/' $< > $@.tmp
	test "$$(grep -c ' opamp_folded$$' $@.tmp)" = 1 && ! grep -q ' opamp$$' $@.tmp
	mv $@.tmp $@

# the primitives alone, which their planted faults rebuild without the blocks that place them
primitives: $(GDS)

build/gds/%.gds: designs/%.toml $(SOURCES) | build/.setup
	$(PYTHON) -m petrel.build $<

$(BLOCK_GDS): build/gds/%.gds: designs/%.toml $(DESIGNS) $(GDS) $(SOURCES) | build/.setup
	$(PYTHON) -m petrel.build $<

# the buffered converter places the two blocks as they are built
build/gds/tvc_buffered.gds: build/gds/tvc.gds build/gds/opamp.gds

# the block's build writes its netlist after its GDS; a netlist lost on its own is written again
$(NETLISTS): build/spice/%.spice: build/gds/%.gds
	test -f $@ || $(PYTHON) -m petrel.build designs/$*.toml

$(SCHEMATIC_NETLISTS): build/spice/%.spice: designs/%.toml $(DESIGNS) $(SOURCES) | build/.setup
	$(PYTHON) -m petrel.build $<

# the converter's Verilog-A model, which the model bench loads through [spice] osdi
$(MODELS): build/osdi/%.osdi: views/%.va views/%_coefficients.vams
	mkdir -p $(@D)
	openvaf -I views -o $@ $<

$(LEFS): build/lef/%.lef: build/gds/%.gds designs/%.toml $(SOURCES) | build/.setup
	$(PYTHON) -m petrel.lef designs/$*.toml $@

check-layout: layouts
	$(PYTHON) -m petrel.layoutcheck $(GDS) $(BLOCK_GDS)

check-primitives: primitives
	$(PYTHON) -m petrel.layoutcheck $(GDS)

$(EXTRACTED): build/gds/tvc.gds build/spice/tvc.spice
	rm -rf build/extracted/tvc
	signoff extract signoff/tvc.toml tvc --to build/extracted/tvc
	sed -e 's/^\.subckt tvc /.subckt tvc_extracted /' -e 's/^\.ends tvc$$/.ends tvc_extracted/' \
		build/extracted/tvc/tvc.spice > $@
	test "$$(grep -c -e '^\.subckt tvc_extracted ' -e '^\.ends tvc_extracted$$' $@)" = 2

# two processes: the planted faults, which rebuild cells in copies, beside the rest
test: layouts $(EXTRACTED)
	$(PYTHON) -m pytest tests/test_faults.py -q -p no:cacheprovider > build/test_faults.txt 2>&1 & faults=$$!; \
	status=0; $(PYTHON) -m pytest tests -q -p no:cacheprovider --ignore=tests/test_faults.py || status=1; \
	wait $$faults || status=1; cat build/test_faults.txt; exit $$status

# each run's printout is kept in build/verdicts, whose failed lines .ci/run repeats at its end
signoff: layouts $(EXTRACTED)
	mkdir -p build/verdicts
	status=0; for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml > build/verdicts/$$config.txt 2>&1 || status=1; \
		cat build/verdicts/$$config.txt; \
	done; exit $$status

# the converter's sample rows over 500 mismatch samples on the extracted netlist, outside CI
mc500: layouts
	start=$$(date +%s); commit=$$(git describe --always --dirty); \
	signoff sim signoff/tvc_mc500.toml tempco --samples 500 && \
	$(PYTHON) -m petrel.mc500 build/signoff/tvc_mc500.sim.tempco doc/studies/mc500 --samples 500 \
		--commit $$commit --seconds $$(( $$(date +%s) - start ))

check-hand:
	$(PYTHON) -m petrel.handcalc build/signoff/primitives/spec/values.csv

check-wiring:
	$(PYTHON) -m petrel.wiring build/signoff/primitives/netlists

check-ir:
	$(PYTHON) -m petrel.irlayout build/signoff/tvc/netlists/tvc.spice

check-opamp:
	$(PYTHON) -m petrel.opampcheck build/signoff/opamp/spec/values.csv

check-opamp-folded:
	$(PYTHON) -m petrel.opampcheck build/signoff/opamp_folded/spec/values.csv designs/opamp_folded.toml

check-buffered:
	$(PYTHON) -m petrel.bufferedcheck build/signoff/tvc_buffered/spec/values.csv build/signoff/tvc/spec/values.csv

clean:
	rm -rf build
