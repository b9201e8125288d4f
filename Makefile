PYTHON ?= $(shell test -x build/venv/bin/python && echo build/venv/bin/python || echo python3)
JOBS ?= $(shell nproc)
KITS = ihp sky130
space := $(subst ,, )
kit_ihp = ihp-sg13g2
kit_sky130 = sky130
export PYTHONPATH := $(CURDIR)/src

.PHONY: all layout extracted crossings centroid ties cuts signoff studies study tables table-report bench-tables cells sizing window check test test-agreement test-extracted test-prediction predict-bench pending clean

all: tables cells layout studies signoff

layout: $(foreach kit,$(KITS),build/gds/schmitt_$(kit).gds)

.SECONDEXPANSION:
build/gds/schmitt_%.gds: cells/schmitt_%.spice $(wildcard src/paver/layout/*.py) src/paver/kits/$$(kit_$$*).toml
	@mkdir -p $(@D)
	$(PYTHON) -m paver.layout.schmitt --kit $(kit_$*) --schematic $< --out $@

centroid: layout
	$(foreach kit,$(KITS),$(PYTHON) -m paver.layout.centroid build/gds/schmitt_$(kit).gds --kit $(kit_$(kit)) &&) true

ties: layout
	$(foreach kit,$(KITS),$(PYTHON) -m paver.layout.ties build/gds/schmitt_$(kit).gds --kit $(kit_$(kit)) &&) true

cuts: layout
	$(foreach kit,$(KITS),$(PYTHON) -m paver.layout.cuts build/gds/schmitt_$(kit).gds --kit $(kit_$(kit)) &&) true

signoff: layout extracted studies
	$(foreach kit,$(KITS),signoff run signoff/schmitt_$(kit).toml -j $(JOBS) &&) true

# the netlist that signoff extracts from each layout, which the study and IHP's sign-off simulate. Magic joins the
# pieces of IHP's nets differently from run to run, following the addresses in its hash tables, so the extraction
# runs with address randomisation off, with a fixed environment and in a folder whose name has a fixed length
EXTRACT_FOLDER = /tmp/paver-extract-$(shell echo $(CURDIR) | md5sum | cut -c1-8)
extracted: $(foreach kit,$(KITS),build/extracted/$(kit)/schmitt.spice)

build/extracted/%/schmitt.spice: build/gds/schmitt_%.gds cells/schmitt_%.spice signoff/schmitt_%.toml \
		signoff/schmitt_%.limits.toml signoff/schmitt_%.layout_faults.toml
	rm -rf $(EXTRACT_FOLDER)/$* && mkdir -p $(EXTRACT_FOLDER)/$*/build/gds $(@D)
	cp -r signoff cells $(EXTRACT_FOLDER)/$* && cp $< $(EXTRACT_FOLDER)/$*/build/gds
	sed '/^extracted = /d' signoff/schmitt_$*.toml > $(EXTRACT_FOLDER)/$*/signoff/schmitt_$*.toml
	cd $(EXTRACT_FOLDER)/$* && env -i PATH=$(dir $(shell command -v signoff)):/usr/bin:/bin PDK_ROOT=$(PDK_ROOT) \
		HOME=/nonexistent setarch $$(uname -m) -R signoff extract signoff/schmitt_$*.toml schmitt --to out
	cp $(EXTRACT_FOLDER)/$*/out/schmitt.spice $@
	sha256sum $< > $(@D)/schmitt.gds.sha256

# the study: .dc sweeps and the triangle on both netlists at 45 conditions, and 440 mismatch samples of the
# extracted netlist, a kit; signoff compares the committed copy in doc/ with the one just built
studies: $(foreach kit,$(KITS),build/study/study_$(kit).md)

build/study/study_%.md: cells/schmitt_%.spice build/extracted/%/schmitt.spice signoff/schmitt_%.limits.toml \
		src/paver/hysteresis.py src/paver/spice.py src/paver/kits/$$(kit_$$*).toml
	@mkdir -p $(@D)
	$(PYTHON) -m paver.hysteresis --kit $(kit_$*) --cell $< --extracted build/extracted/$*/schmitt.spice \
		--report signoff/schmitt_$*.limits.toml --samples 40 --workers $(JOBS) --folder build/study/$* > $@.new
	mv $@.new $@

study: $(foreach kit,$(KITS),doc/study_$(kit).md)

doc/study_%.md: build/study/study_%.md
	cp $< $@

# every MOS corner against each resistor corner through signoff's benches, outside CI; RUN names the run in the reports
RUN ?= commit $(shell git rev-parse --short HEAD)
crossings: layout
	$(foreach kit,$(KITS),$(PYTHON) -m paver.crossings --design schmitt_$(kit) --kit $(kit_$(kit)) --jobs $(JOBS) \
		--run "$(RUN)" > build/crossings_$(kit).md && cp build/crossings_$(kit).md doc/crossings_$(kit).md &&) true

# device tables of both kits' transistors and resistor units, and their report; signoff compares the committed
# report in doc/ with the one just built
tables: build/tables/device_tables.rst

build/tables/device_tables.rst: src/paver/tables.py src/paver/units.py src/paver/spice.py $(wildcard src/paver/kits/*.toml) \
		$(wildcard cells/*.spice)
	@mkdir -p $(@D)
	rm -rf build/tables/*/resistors
	$(PYTHON) -m paver.tables build --folder build/tables --workers $(JOBS)
	$(PYTHON) -m paver.tables report --folder build/tables --workers $(JOBS) > $@.new
	mv $@.new $@

table-report: doc/device_tables.rst

doc/device_tables.rst: build/tables/device_tables.rst
	cp $< $@

# time to build every table with every core, and look-ups a second against one ngspice .op
bench-tables:
	$(PYTHON) -m paver.tables bench --folder build/tables/bench --workers $(JOBS)

# the cell netlists and sizing reports that the sizing tool writes from the device tables; signoff compares the
# committed copies in cells/ and doc/ with the ones just built
cells: $(foreach kit,$(KITS),build/cells/schmitt_$(kit).spice)

build/cells/schmitt_%.spice: build/tables/device_tables.rst signoff/schmitt_%.limits.toml $(wildcard src/paver/*.py) \
		$(wildcard src/paver/layout/*.py) src/paver/kits/$$(kit_$$*).toml
	@mkdir -p $(@D)
	$(PYTHON) -m paver size --kit $(kit_$*) --netlist $@.new --report build/cells/sizing_$*.md --workers $(JOBS) \
		--folder build/sizing/$* > /dev/null
	mv $@.new $@

sizing: cells
	$(foreach kit,$(KITS),cp build/cells/schmitt_$(kit).spice cells/schmitt_$(kit).spice && cp build/cells/sizing_$(kit).md doc/sizing_$(kit).md &&) true

# the tool's own window test: the trip points it predicts for each cell netlist at every condition
window:
	$(foreach kit,$(KITS),$(PYTHON) -m paver window --kit $(kit_$(kit)) --cell cells/schmitt_$(kit).spice --workers $(JOBS) &&) true

test:
	$(PYTHON) -m pytest -q

# the study's .dc trip points against signoff's ramp, on the kits of KITS
test-agreement:
	$(PYTHON) -m pytest -q -x tests/test_hysteresis.py -k "ramp_agrees_with_dc and ($(subst $(space), or ,$(strip $(KITS))))"

# the extracted netlists against the layouts that signoff checks, on the kits of KITS
test-extracted:
	$(PYTHON) -m pytest -q tests/test_hysteresis.py -k "extracted_netlist_follows_the_layout and ($(subst $(space), or ,$(strip $(KITS))))"

# the predict bench, which signoff runs with its SIGNOFF_ variables set
predict-bench:
	@$(PYTHON) -m paver.predict --kit $(KIT)

# the prediction tests, on the kits of KITS
test-prediction:
	$(PYTHON) -m pytest -q tests/test_schmitt.py -k "reference or (prediction and ($(subst $(space), or ,$(strip $(KITS)))))"

# pending is printed whether or not a step failed
check: tables cells layout extracted studies
	@status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	for kit in $(KITS); do \
		begin=$$(date +%s); \
		signoff run signoff/schmitt_$$kit.toml -j $(JOBS) || status=1; \
		echo "== signoff schmitt_$$kit: $$(( $$(date +%s) - begin )) s"; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build/gds build/signoff build/extracted build/tables build/cells build/sizing
