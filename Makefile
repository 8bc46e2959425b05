# gruref: build, simulate at typical, and sign off
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
BENCHES := dc startup tc psrr loop toggle noise
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps core units typical review crossings layout extracted layout-png test clean model sweeps

all: typical

deps:
	@$(PYTHON) -c "import numpy, scipy, pytest, klayout.db" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy pytest klayout

# Verilog-A model of the whole reference
model: build/model/gruref.osdi

build/model/gruref.osdi: model/gruref.va
	@mkdir -p build/model
	openvaf model/gruref.va -o $@

# the model's temperature sweeps and supply ramps at each corner, from the fits that the
# model bench left in build/signoff, outside CI
sweeps: model
	@test -n "$(RUN)" || { echo "sweeps: name the run that made the fits, e.g. make sweeps RUN=S4"; exit 1; }
	$(PYTHON) -m gruref.model_sweeps --run $(RUN)

# typed-out core from the committed unit table
core: deps
	$(PYTHON) ip/make_core.py

# new unit table from the typical sweep, about a minute
units: deps
	$(PYTHON) ip/pick_units.py
	$(PYTHON) ip/make_core.py

typical: core extracted
	@for bench in $(BENCHES); do \
		signoff sim signoff/gruref.toml $$bench --corner tt || exit 1; \
	done

# design-review runs with no row: start-up release threshold and offset gain,
# and the amplifier's own DC gain at typical
review: core extracted
	@for corner in tt slow_cold fast_hot; do \
		for bench in release offset; do \
			signoff sim signoff/gruref.toml $$bench --corner $$corner || exit 1; \
		done; \
	done
	signoff sim signoff/gruref.toml amp_gain --corner tt

# each bench once at the crossings of process, passives, supply and temperature, outside CI
CROSSINGS := ss_bcs_hot ss_bcs_cold ss_bcs_hot_high ss_bcs_cold_high ff_wcs_hot ff_wcs_hot_low ff_wcs_cold_low slow_cold_high fast_hot_low
CROSSING_BENCHES := dc loop psrr startup toggle core switches line_step pd
RANGED := dc loop psrr startup core line_step pd

crossings: $(addprefix crossings-,$(CROSSING_BENCHES))

crossings-%: core extracted
	@status=0; for corner in $(CROSSINGS); do \
		signoff sim review/crossings.toml $* --corner $$corner --samples 0 \
			$(if $(filter $*,$(RANGED)),--at range=0$(comma)1) || status=1; \
	done; exit $$status

comma := ,

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# drawn core from the unit table, needs the kit's PCells; klayout -zz exits 0 on a script error, so test the GDS
layout: core
	rm -f build/gds/gruref_core.gds
	$(KLAYOUT) -r layout/gruref_core.py
	@test -s build/gds/gruref_core.gds

# extracted core for simulation: parallel MOS fingers merged, one-net dummies dropped (exact, and
# four times faster per iteration with KLU), and the npn13G2 self-heating off as in the schematic
extracted: layout
	signoff extract layout/extract.toml gruref_core
	$(PYTHON) layout/merge_fingers.py build/extracted/gruref_core.spice build/extracted/gruref_core.merged.spice
	$(PYTHON) layout/no_self_heating.py build/extracted/gruref_core.merged.spice build/extracted/gruref_core.sim.spice

layout-png: layout
	$(KLAYOUT) -r layout/render.py
	@test -s doc/gruref_core.png

# our own LU.b and wide-metal spacing checks on the drawn core
GDS ?= build/gds/gruref_core.gds

.PHONY: rules
rules: layout
	$(PYTHON) layout/rules.py $(GDS) --cell gruref_core

test: core extracted
	$(PYTHON) -m pytest -q tests
	$(PYTHON) layout/rules.py $(GDS) --cell gruref_core
	@mkdir -p build/test
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		rm -f build/test/$$name.log build/test/$$name.status; \
		{ signoff run $$config > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/test/$$name.log; \
		test "$$(cat build/test/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec

# trim register: reset test in Icarus and the d_cosim bench around the compiled model
MODEL_OSDI ?= build/model/gruref.osdi

.PHONY: logic
logic: $(MODEL_OSDI)
	$(PYTHON) -m gruref.logic --osdi $(MODEL_OSDI)

# stock OpenROAD flow on the trim register, into build/flow
.PHONY: flow
flow:
	flow/run.sh

# leakage of the routed register, kept powered in power-down: the kit's Liberty corners and its
# transistor netlists at the reference's corners, outside CI
LIBERTY := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell
FINAL_NETLIST := build/flow/results/ihp-sg13g2/gruref_trim_reg/base/6_final.v

.PHONY: register-leakage
register-leakage:
	@test -s $(FINAL_NETLIST) || { echo "register-leakage: run make flow first"; exit 1; }
	$(PYTHON) -m gruref.register_leakage $(FINAL_NETLIST) $(LIBERTY)_fast_1p32V_m40C.lib \
		$(LIBERTY)_typ_1p20V_25C.lib $(LIBERTY)_slow_1p08V_125C.lib \
		--corners tt,slow_cold,fast_hot,ff_wcs_cold --work build/register_leakage

# datasheet plots from the run folders of one whole signoff run, named by RUN
RUNS ?= build/signoff/gruref/spec
RUN ?=

.PHONY: plots
plots:
	@test -n "$(RUN)" || { echo "plots: name the run, e.g. make plots RUN=S3"; exit 1; }
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) -m gruref.plots --runs $(RUNS) --run $(RUN) --out doc

# the datasheet's table of every row, from the same run
.PHONY: datasheet
datasheet:
	@test -n "$(RUN)" || { echo "datasheet: name the run, e.g. make datasheet RUN=S3"; exit 1; }
	$(PYTHON) -m gruref.datasheet_table --run $(RUN) \
		--values build/signoff/gruref/spec/values.csv build/signoff/gruref_core/spec/values.csv

# cores for the long records, all of them unless JOBS is given
JOBS ?=
JOBS_FLAG := $(if $(JOBS),-j $(JOBS))

# RANGE edges between two trimmed codes over 30 mismatch samples at tt, outside CI (design review T7)
.PHONY: toggle-trimmed
toggle-trimmed: core extracted
	signoff sim signoff/gruref.toml toggle_trimmed --corner tt --samples 30 $(JOBS_FLAG) --out build/toggle_trimmed

# largest step of every code over 30 mismatch samples at tt, the string alone, recorded in doc/trim_steps.csv
.PHONY: trim-steps
trim-steps: core extracted
	@test -n "$(RUN)" || { echo "trim-steps: name the run, e.g. make trim-steps RUN=T1"; exit 1; }
	signoff sim signoff/gruref_core.toml trim_steps --corner tt --samples 30 $(JOBS_FLAG) --out build/trim_steps
	$(PYTHON) -m gruref.trim_steps build/trim_steps/spec/trim_steps --run $(RUN) --out doc/trim_steps.csv

# production trim search over all 30 mismatch samples, outside CI, recorded in doc/trim_search.csv
.PHONY: trim-search
trim-search: core extracted
	@test -n "$(RUN)" || { echo "trim-search: name the run, e.g. make trim-search RUN=T1"; exit 1; }
	@status=0; signoff sim signoff/gruref.toml trim_search --corner tt --samples 30 $(JOBS_FLAG) \
		--out build/trim_search || status=1; \
	$(PYTHON) -m gruref.trim_search --collect build/trim_search/spec/trim_search \
		--run $(RUN) --out doc/trim_search.csv || status=1; exit $$status
