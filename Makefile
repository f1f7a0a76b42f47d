# idleringbench: `make` installs into build/venv and builds every cell; `make test` runs the checks.
VENV := build/venv
PY := $(VENV)/bin/python

.PHONY: all cells test clean

all: cells

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

cells: $(VENV)/.installed
	$(VENV)/bin/idleringbench cells all

test: $(VENV)/.installed
	$(PY) -m pytest -q

clean:
	rm -rf build
