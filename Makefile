PYTHON ?= python3
CORNERS := tt ss_cold ss_hot ff_hot ff_hot_low_vdd

.PHONY: all tables layout layout-png typical test check review clean

all: tables layout

# SIZING TABLES
tables: $(foreach corner,$(CORNERS),build/tables/$(corner)/summary.txt)

build/tables/%/summary.txt: sizing/tables.py
	$(PYTHON) sizing/tables.py $* --out build/tables

# LAYOUT
# The GDS is built from its script and never committed.
layout: build/gds/tio_core.gds

build/gds/tio_core.gds: $(wildcard layout/*.py)
	$(PYTHON) layout/tio_core.py --out $@

layout-png: build/gds/tio_core.gds
	$$PYTHON_EXE doc/layout_png.py

# MAIN JOB
# Whole source at the typical corner, 75 and 300 MHz, nominal devices
typical:
	signoff sim signoff/qosc.toml quad --corner tt --samples 0

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: tables test layout
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Pending items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

clean:
	rm -rf build

# REVIEW RUNS
# Run once outside CI; results are recorded in doc/design_review.rst.
review:
	$(PYTHON) review/cm_kick.py ss_cold --vgm 1.35 --period-ns 2.2
	$(PYTHON) review/cm_kick.py ss_cold --vgm 0.9 --period-ns 20
	$(PYTHON) review/cm_kick.py ff_hot --vgm 1.35 --period-ns 1.5
	$(PYTHON) review/cm_kick.py ff_hot --vgm 0.5 --period-ns 32
	signoff sim signoff/qosc.toml tune --corner tt
	signoff sim signoff/qosc.toml tune --corner ss_cold
