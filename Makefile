PYTHON ?= $(shell test -x build/venv/bin/python && echo build/venv/bin/python || echo python3)
JOBS ?= $(shell nproc)
KITS = ihp sky130
space := $(subst ,, )
kit_ihp = ihp-sg13g2
kit_sky130 = sky130
export PYTHONPATH := $(CURDIR)/src

.PHONY: all layout centroid ties cuts signoff studies study tables table-report bench-tables check test test-agreement pending clean

all: tables layout studies signoff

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

signoff: layout studies
	$(foreach kit,$(KITS),signoff run signoff/schmitt_$(kit).toml -j $(JOBS) &&) true

# the .dc study: 45 conditions and 160 mismatch samples of plain .dc sweeps a kit; signoff compares the
# committed copy in doc/ with the one just built
studies: $(foreach kit,$(KITS),build/study/study_$(kit).md)

build/study/study_%.md: cells/schmitt_%.spice signoff/schmitt_%.limits.toml src/paver/hysteresis.py src/paver/spice.py \
		src/paver/kits/$$(kit_$$*).toml
	@mkdir -p $(@D)
	$(PYTHON) -m paver.hysteresis --kit $(kit_$*) --cell $< --report signoff/schmitt_$*.limits.toml \
		--samples 40 --workers $(JOBS) --folder build/study/$* > $@.new
	mv $@.new $@

study: $(foreach kit,$(KITS),doc/study_$(kit).md)

doc/study_%.md: build/study/study_%.md
	cp $< $@

# device tables of both kits' transistors and resistor units, and their report; signoff compares the committed
# report in doc/ with the one just built
tables: build/tables/device_tables.rst

build/tables/device_tables.rst: src/paver/tables.py src/paver/units.py src/paver/spice.py $(wildcard src/paver/kits/*.toml) \
		$(wildcard cells/*.spice)
	@mkdir -p $(@D)
	$(PYTHON) -m paver.tables build --folder build/tables --workers $(JOBS)
	$(PYTHON) -m paver.tables report --folder build/tables --workers $(JOBS) > $@.new
	mv $@.new $@

table-report: doc/device_tables.rst

doc/device_tables.rst: build/tables/device_tables.rst
	cp $< $@

# time to build every table with every core, and look-ups a second against one ngspice .op
bench-tables:
	$(PYTHON) -m paver.tables bench --folder build/tables/bench --workers $(JOBS)

test:
	$(PYTHON) -m pytest -q

# the study's .dc trip points against signoff's ramp, on the kits of KITS
test-agreement:
	$(PYTHON) -m pytest -q -x tests/test_hysteresis.py -k "ramp_agrees_with_dc and ($(subst $(space), or ,$(strip $(KITS))))"

# pending is printed whether or not a step failed
check: tables layout studies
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
	rm -rf build/gds build/signoff build/extracted build/tables
