# ----------------------------------------------------------------------------
# Makefile    coabias build, unit tests and sign-off
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build
VENV    := $(BUILD)/venv
PY      := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# one thread for numpy in the post scripts and tests, as for each ngspice run
export OPENBLAS_NUM_THREADS := 1

.PHONY: all venv unit check-layout sizes test clean

all: venv
	$(PY) -m coabias.build --out $(BUILD)

venv: $(VENV)/ready

# The package itself is not installed: every command runs from the root, so
# that a patched copy of the tree runs its own sources.
$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

unit: venv
	$(PY) -m pytest -n 2 tests

# rewrites the committed sizes file and its figure; make never runs it
sizes: venv
	$(PY) -m coabias.sizing.generator --run $(BUILD)/sizing
	$(PY) -m coabias.sizing.plot --table $(BUILD)/sizing/coefficients_tt.txt

check-layout: all
	$(PY) -m coabias.checks.structure --schematics $(BUILD)/schematic $(BUILD)/gds/*.gds

# every configuration runs even after a failure, and the pending list is
# printed last
test: all
	@status=0; \
	$(PY) -m pytest -n 2 tests || status=1; \
	$(PY) -m coabias.checks.structure --schematics $(BUILD)/schematic $(BUILD)/gds/*.gds || status=1; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "---- imd3 of classd_bias at each combination: sidebands of both copies (dBc) and improve_db"; \
	for run in $(BUILD)/signoff/classd_bias/spec/imd3/*/; do \
		if [ -s $$run/post.log ]; then \
			echo "$$(basename $$run): $$(tr -s '\n' ' ' < $$run/post.log)"; \
		else \
			echo "$$run: no figures"; status=1; \
		fi; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
