# ----------------------------------------------------------------------------
# Makefile    coabias build, unit tests and sign-off
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build
VENV    := $(BUILD)/venv
PY      := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv unit signoff test clean

all: venv
	$(PY) -m coabias.build --out $(BUILD)

venv: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

unit: venv
	$(PY) -m pytest tests

# every configuration runs even after a failure, and the pending list is
# printed last
test: all
	@status=0; \
	$(PY) -m pytest tests || status=1; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
