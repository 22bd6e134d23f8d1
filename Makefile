PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
DESIGN ?= buf32
SIZES ?= tests/cases/buf32_start.json
CELLS := build/cells
EXTRACTED := build/extracted
GMID := build/gmid
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup lock schematics layout cells extract bank tables tables-accuracy bench-tables panel signoff test pending clean

all: signoff bank tables panel

setup: $(VENV)/done

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# maintainers only: copy the locked specification; the copies are never edited
lock:
	rsync -rl --exclude pending ../shared/lock/ .

schematics: setup
	$(PY) -m ledgm schematic $(SIZES) --out $(CELLS)

layout: setup
	$(PY) -m ledgm layout $(SIZES) --out $(CELLS)

cells: schematics layout

extract: cells
	signoff extract signoff/$(DESIGN).toml rgd_bank inpair_n inpair_p

bank: extract
	$(PY) -m ledgm bank $(EXTRACTED)/rgd_bank.spice --json $(CELLS)/rgd_bank_r.json

# gm/ID tables of both 5 V transistors at every corner of the specification, and the Pelgrom coefficients
tables: setup
	$(PY) -m ledgm tables --out $(GMID)

tables-accuracy: tables
	$(PY) -m ledgm.accuracy --tables $(GMID)

bench-tables: setup
	$(PY) -m ledgm.bench tables --out build/bench/gmid

# charging rate of every channel of the project's two panels
panel: setup
	$(PY) -m ledgm panel tests/cases/panel_32in.toml --charging --json build/panel/panel_32in.json
	$(PY) -m ledgm panel tests/cases/panel_40in.toml --charging --json build/panel/panel_40in.json

signoff: cells
	$(PY) -m ledgm signoff $(DESIGN)

test: cells
	$(PY) -m pytest -q tests

pending:
	@cat signoff/pending

clean:
	rm -rf build
