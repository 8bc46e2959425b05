# gruref: build, simulate at typical, and sign off
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
BENCHES := dc startup tc psrr loop toggle noise
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps core units typical review test clean

all: typical

deps:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy pytest

# typed-out core from the committed unit table
core: deps
	$(PYTHON) ip/make_core.py

# new unit table from the typical sweep, about a minute
units: deps
	$(PYTHON) ip/pick_units.py
	$(PYTHON) ip/make_core.py

typical: core
	@for bench in $(BENCHES); do \
		signoff sim signoff/gruref.toml $$bench --corner tt || exit 1; \
	done

# design-review runs with no row: start-up release threshold and offset gain,
# and the amplifier's own DC gain at typical
review: core
	@for corner in tt slow_cold fast_hot; do \
		for bench in release offset; do \
			signoff sim signoff/gruref.toml $$bench --corner $$corner || exit 1; \
		done; \
	done
	signoff sim signoff/gruref.toml amp_gain --corner tt

test: core
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
