PYTHON ?= python3
CORNERS := tt ss_cold ff_hot

.PHONY: all tables typical test check clean

all: tables

# SIZING TABLES
tables: $(foreach corner,$(CORNERS),build/tables/$(corner)/summary.txt)

build/tables/%/summary.txt: sizing/tables.py
	$(PYTHON) sizing/tables.py $* --out build/tables

# MAIN JOB
# Whole source at the typical corner, 75 and 300 MHz, nominal devices
typical:
	signoff sim signoff/qosc.toml quad --corner tt --samples 0

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

check: tables test
	signoff run signoff/qosc.toml; status=$$?; \
	echo "Pending items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

clean:
	rm -rf build
