PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
LIBRARY := signoff/irtile.toml
CONFIGS := $(LIBRARY) signoff/macros.toml signoff/access.toml signoff/channels.toml
CHANNELS := $(wildcard tests/cases/channels/*.channel)

# each stage prints its own wall time
define timed
	@start=$$(date +%s.%N); $(2); status=$$?; \
	echo "stage $(1): $$(echo "$$start $$(date +%s.%N)" | awk '{ printf "%.1f", $$2 - $$1 }') s"; exit $$status
endef

DRAWN = $$($(PY) -c "from irtile.cells import CELLS; print(*CELLS)")
MACROS = $$($(PY) -c "from irtile.tiler.timing import macros; print(*(name for name, *_ in macros()))")

.PHONY: all kit deps cells macros channels lef extract characterise timing regression views study signoff pending test bench-char bench-router bench-tiler clean

all: kit deps cells macros channels extract characterise timing regression signoff pending

# Extraction, characterisation and the tests need the kit, so a missing kit stops the run before anything is built.
kit:
	$(if $(PDK_ROOT),,$(error PDK_ROOT is not set, so the sky130A kit cannot be found))
	$(if $(wildcard $(PDK_ROOT)/sky130A),,$(error PDK_ROOT is $(PDK_ROOT), which holds no sky130A))

# The package itself is never installed into the venv: commands run from the project's root, so the
# copies that the faults check makes import their own patched sources.
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check $$($(PYTHON) -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; print(' '.join(p['dependencies'] + p['optional-dependencies']['test']))")
	touch $@

deps:
	$(call timed,python dependencies,$(MAKE) --no-print-directory $(VENV)/installed)

cells: deps
	$(call timed,cells and LEF,$(PY) -m irtile.build && $(PY) -m irtile.access)

macros: deps
	$(call timed,macros,$(PY) -m irtile.tiler)

channels: deps
	$(call timed,test channels,$(PY) -m irtile.router.frame $(CHANNELS) && $(PY) -m irtile.tiler --pins edge --out build/channels)

extract: kit cells macros
	$(call timed,signoff extract,$(SIGNOFF) extract $(LIBRARY) $(DRAWN) $(MACROS))

characterise: kit deps
	$(call timed,characterisation,$(PY) -m irtile.characterise)

timing: deps macros
	$(call timed,timing views,$(PY) -m irtile.views.liberty --results build/char/results --out build/lib \
		&& $(PY) -m irtile.views.verilog --lib build/lib/irtile__tt_025C_1v80.lib --out build/verilog \
		&& $(PY) -m irtile.tiler.timing --lib build/lib --out build)

regression: kit deps extract
	$(call timed,adder regression,$(PY) -m irtile.characterise.regression)

lef: cells macros
	mkdir -p lef
	cp build/lef/*.lef lef/

views: kit lef extract characterise timing
	mkdir -p lib verilog/blackbox spice
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/verilog/blackbox/*.v verilog/blackbox/
	cp build/spice/*.spice spice/

# Reports name the commit that they were made at, so this runs on a committed tree.
study: kit deps extract
	$(SIGNOFF) extract $(LIBRARY) sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__decap_8 --to build/kit --out build/signoff/kit
	$(PY) -m irtile.characterise.regression --report reports/transitions.md
	$(PY) -m irtile.study.carry
	$(PY) -m irtile.study.ripple --report reports/ripple.md
	$(PY) -m irtile.study.paper
	$(PY) -m irtile.study.decap --report reports/decap.md

signoff:
	$(call timed,signoff run,for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: kit deps
	$(call timed,pytest,$(PY) -m pytest -q)

# one session against a model load for every transient, both serial
bench-char: kit deps extract
	$(PY) -m irtile.characterise.benchmark inv_2

# random channels of 100, 1,000 and 10,000 columns
bench-router: deps
	$(PY) -m irtile.router.benchmark

# the fa_fb_1 macro at 8, 32 and 128 bits
bench-tiler: deps
	$(PY) -m irtile.tiler.benchmark

clean:
	rm -rf build
