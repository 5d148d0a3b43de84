PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := signoff/irtile.toml

# each stage prints its own wall time
define timed
	@start=$$(date +%s.%N); $(2); status=$$?; \
	echo "stage $(1): $$(echo "$$start $$(date +%s.%N)" | awk '{ printf "%.1f", $$2 - $$1 }') s"; exit $$status
endef

.PHONY: all deps cells views signoff pending test clean

all: deps cells signoff pending

# The package itself is never installed into the venv: commands run from the project's root, so the
# copies that the faults check makes import their own patched sources.
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check $$($(PYTHON) -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; print(' '.join(p['dependencies'] + p['optional-dependencies']['test']))")
	touch $@

deps:
	$(call timed,python dependencies,$(MAKE) --no-print-directory $(VENV)/installed)

cells:
	$(call timed,cells and LEF,$(PY) -m irtile.build)

views: cells
	mkdir -p lef
	cp build/lef/*.lef lef/

signoff:
	$(call timed,signoff run,for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: deps
	$(call timed,pytest,$(PY) -m pytest -q)

clean:
	rm -rf build
