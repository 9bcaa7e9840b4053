PYTHON ?= python3
CORNERS := tt ss_cold ss_hot ff_hot ff_hot_low_vdd

.PHONY: all tables layout merged strap-loads layout-png model cosim typical test check review crossings pushing below-range mismatch sweeps datasheet clean

all: tables layout model

# SIZING TABLES
tables: $(foreach corner,$(CORNERS),build/tables/$(corner)/summary.txt)

build/tables/%/summary.txt: sizing/tables.py
	$(PYTHON) sizing/tables.py $* --out build/tables

# LAYOUT
# Each GDS is built from its script and never committed.
DRAWN := tio_core ldo bias lobuf qosc

layout: $(foreach cell,$(DRAWN),build/gds/$(cell).gds) build/lvs/qosc.spice

build/gds/%.gds: $(wildcard layout/*.py)
	$(PYTHON) layout/$*.py --out $@

# The macro's LVS netlist is the top level without its wire loads, which
# stand for the straps that the macro draws, with every block it holds.
build/lvs/qosc.spice: cells/qosc.spice $(wildcard cells/*.spice)
	mkdir -p $(@D)
	{ for block in tio_core ldo bias lobuf; do echo ".include ../../cells/$$block.spice"; done; \
	  grep -v '^cw' cells/qosc.spice; } > $@

# The regulator, bias and buffers as Magic extracts them, with each
# transistor's parallel fingers merged, for signoff/qosc.toml
MERGED := ldo bias lobuf
merged: layout
	for cell in $(MERGED); do signoff extract signoff/$$cell.toml || exit 1; done
	$(PYTHON) layout/merge_fingers.py $(MERGED)

# Strap capacitances between blocks, from the extracted macro, into cells/qosc.spice
strap-loads: merged
	signoff extract signoff/tio_core.toml
	signoff extract signoff/macro.toml
	$(PYTHON) layout/strap_loads.py --write

layout-png: build/gds/tio_core.gds build/gds/qosc.gds
	$$PYTHON_EXE doc/layout_png.py

# MODEL
# Compiled by OpenVAF into build/model; the compiled file is never committed.
model: build/model/qosc.osdi build/model/vps.osdi

build/model/qosc.osdi: model/qosc.va model/table.vams
build/model/%.osdi: model/%.va
	mkdir -p $(@D)
	openvaf $< -o $@

# LOGIC FOR D_COSIM
# phase_ctrl compiled by Icarus for the whole-circuit run. The wrapper comes
# first, so that its timescale holds for the RTL as well.
cosim: build/cosim/phase_ctrl_cosim.vvp

build/cosim/phase_ctrl_cosim.vvp: tb/phase_ctrl_cosim.sv rtl/phase_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ tb/phase_ctrl_cosim.sv rtl/phase_ctrl.sv

# MAIN JOB
# Whole source at the typical corner, 75 and 300 MHz, nominal devices, with
# the core from its layout
typical: merged
	signoff sim signoff/qosc.toml quad --corner tt --samples 0

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The phase shifter's configuration runs beside the others on half of the
# cores, because each side takes about half of the CPU time and neither can
# use every core for all of its run. pytest runs beside both, on one more
# core for about a minute. The logs of both are printed when all are done.
CORES ?= $(shell nproc)
VPS_JOBS ?= $(shell echo $$(( $(CORES) / 2 )))
OTHER_JOBS ?= $(shell echo $$(( $(CORES) - $(VPS_JOBS) )))

check: tables merged model cosim
	mkdir -p build/signoff
	git rev-parse --short HEAD > build/signoff/commit.txt
	rm -f build/signoff/vps.status build/signoff/pytest.status
	status=0; \
	( $(PYTHON) -m pytest -q tests > build/signoff/pytest.log 2>&1; echo $$? > build/signoff/pytest.status ) & \
	( start=$$(date +%s); signoff run signoff/vps.toml -j $(VPS_JOBS) > build/signoff/vps.log 2>&1; \
	  echo $$? > build/signoff/vps.status; \
	  echo "check: signoff run signoff/vps.toml took $$(( $$(date +%s) - start )) s" >> build/signoff/vps.log ) & \
	for config in $(filter-out signoff/vps.toml,$(CONFIGS)); do \
	  start=$$(date +%s); signoff run $$config -j $(OTHER_JOBS) || status=1; \
	  echo "check: signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done; \
	wait; cat build/signoff/pytest.log build/signoff/vps.log; \
	[ "$$(cat build/signoff/pytest.status 2>/dev/null)" = 0 ] || { echo "check: pytest did not pass"; status=1; }; \
	[ "$$(cat build/signoff/vps.status 2>/dev/null)" = 0 ] || { echo "check: signoff/vps.toml did not pass"; status=1; }; \
	$(PYTHON) -m qosc.run_times $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS)) || status=1; \
	echo "Pending items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending || echo "  none"; \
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
	signoff sim signoff/qosc.toml tune --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_low_vdd
	signoff sim signoff/qosc.toml ldo_loop --corner ss_cold --at vctrl=0.675
	signoff sim signoff/qosc.toml quad --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_low_vdd --samples 0
	$(PYTHON) review/switch_ron.py tt ff_hot ff_hot_low_vdd ff_cold_low_vdd

# Corners beyond the locked five, from review/crossings.toml: tune at both ends
# of both ranges (core and buffers), ldo_loop at both ends (regulator and bias),
# pnoise and pdown at the skewed corners, and the phase shifter's power-down
# with vdd and vdd_d at opposite ends. Every bench runs even when one before
# it fails, and the status is kept.
CROSSINGS := ss_cold_rc_low,ss_hot_rc_low,ss_cold_high_vdd,ff_hot_rc_high,ff_hot_low_vdd_rc_high,ff_cold_low_vdd
SKEWED := sf_hot,sf_cold,fs_hot,fs_cold
SUPPLY_SPLITS := ff_hot_vdd_d_low,ff_hot_vdd_d_high,ss_hot_vdd_d_low,ss_hot_vdd_d_high,ss_cold_vdd_d_low,ss_cold_vdd_d_high
CROSSINGS_OUT ?= build/crossings
CROSSINGS_JOBS ?= 2
crossings: merged model
	status=0; \
	signoff sim review/crossings.toml tune --corner $(CROSSINGS),$(SKEWED) --out $(CROSSINGS_OUT)/tune -j $(CROSSINGS_JOBS) || status=1; \
	signoff sim review/crossings.toml ldo_loop --corner $(CROSSINGS),$(SKEWED) --out $(CROSSINGS_OUT)/ldo_loop -j $(CROSSINGS_JOBS) || status=1; \
	signoff sim review/crossings.toml pnoise --corner $(SKEWED) --out $(CROSSINGS_OUT)/pnoise -j $(CROSSINGS_JOBS) || status=1; \
	signoff sim review/crossings.toml pdown --corner $(SKEWED) --out $(CROSSINGS_OUT)/pdown -j $(CROSSINGS_JOBS) || status=1; \
	signoff sim review/vps_crossings.toml vps --corner $(CROSSINGS),$(SKEWED) --samples 0 --out $(CROSSINGS_OUT)/vps -j $(CROSSINGS_JOBS) || status=1; \
	signoff sim review/vps_pdown_crossings.toml pdown --corner $(SUPPLY_SPLITS) --out $(CROSSINGS_OUT)/vps_pdown -j $(CROSSINGS_JOBS) || status=1; \
	exit $$status

# Supply pushing at each locked corner's 300 MHz point, split by the block
# whose vdd pin takes the step, and the regulator's supply rejection from pnoise
PUSHING_OUT ?= build/pushing
pushing: merged
	signoff sim review/pushing.toml pushing pnoise --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_low_vdd --out $(PUSHING_OUT) -j 2

# The whole source with pd and en low at vctrl 0 to 0.2 V, below the control
# range, where the regulator may limit-cycle
BELOW_RANGE_OUT ?= build/below_range
below-range: merged
	signoff sim review/below_range.toml below_range --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_low_vdd --at vctrl=0,0.05,0.1,0.2 --out $(BELOW_RANGE_OUT) -j 2

# RECORDS TOO LONG FOR CI
# Each writes a committed record under doc/records, failures included; the
# record is written even when a sample misses its row, and the exit status is kept.

# Quadrature at the centre and both ends of each range (quad's band_end -1, 0
# and 1), with the same seeds at every frequency. The commit is read before
# the runs, which take about an hour, so that work committed meanwhile is not
# named.
MISMATCH_OUT ?= build/mismatch
MISMATCH_JOBS ?= 3
mismatch: merged
	status=0; \
	commit=$$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo +changes); \
	signoff sim signoff/qosc.toml quad --corner tt --samples 100 --at band_end=-1,0,1 --out $(MISMATCH_OUT) -j $(MISMATCH_JOBS) > $(MISMATCH_OUT).log 2>&1 || status=$$?; \
	$(PYTHON) -m qosc.records mismatch $(MISMATCH_OUT)/spec/values.csv --command "make mismatch" --commit $$commit > $(MISMATCH_OUT).csv && \
	mv $(MISMATCH_OUT).csv doc/records/mismatch.csv; \
	tail -n 3 $(MISMATCH_OUT).log; exit $$status

# The model bench at every locked corner and both ranges; each run folder
# holds the model's sweep of the whole control range.
SWEEPS_OUT ?= build/sweeps
SWEEPS_JOBS ?= 4
sweeps: model merged
	status=0; \
	signoff sim signoff/qosc.toml model --out $(SWEEPS_OUT) -j $(SWEEPS_JOBS) > $(SWEEPS_OUT).log 2>&1 || status=$$?; \
	$(PYTHON) -m qosc.records sweeps $(SWEEPS_OUT)/spec/model/*/ --command "make sweeps" > $(SWEEPS_OUT).csv && \
	mv $(SWEEPS_OUT).csv doc/records/sweeps.csv; \
	tail -n 8 $(SWEEPS_OUT).log; exit $$status

# DATASHEET
# From the last whole run of make check and the two records above
datasheet:
	$(PYTHON) doc/datasheet.py --run build/signoff/qosc --core-run build/signoff/tio_core \
		--mismatch doc/records/mismatch.csv --sweeps doc/records/sweeps.csv --out doc
