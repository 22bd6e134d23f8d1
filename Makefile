PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
DESIGN ?= buf32
PANEL ?= tests/cases/panel_32in.toml
BUILD := build/$(DESIGN)
EXTRACTED := build/extracted
GMID := build/gmid
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup lock size schematics layout cells extract bank tables tables-accuracy bench-tables bench-signoff bench-signoff-extracted panel trim bench picture signoff test pending clean

all: signoff bank tables panel trim

setup: $(VENV)/done

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# maintainers only: copy the locked specification; the copies are never edited
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# the buffer sized for the 32-inch panel: sizes.json, the schematics and netlist of buf32, the bench decks.
# The sized point misses the offset and latch relations (doc/sizing_buf32.md), so it is written with
# --study: ledgm size prints the refusal and sizes.json lists it, and the benches measure the point.
size: tables
	$(PY) -m ledgm size $(PANEL) --out $(BUILD) --study

schematics: size
	$(PY) -m ledgm schematic $(BUILD)

layout: size
	$(PY) -m ledgm layout $(BUILD)

cells: schematics layout

extract: cells
	signoff extract signoff/$(DESIGN).toml rgd_bank inpair_n inpair_p

bank: extract
	$(PY) -m ledgm bank $(EXTRACTED)/rgd_bank.spice --json $(BUILD)/rgd_bank_r.json

# gm/ID tables of both 5 V transistors at every corner of the specification, and the Pelgrom coefficients
tables: $(GMID)/index.json

$(GMID)/index.json: | setup
	$(PY) -m ledgm tables --out $(GMID)

tables-accuracy: tables
	$(PY) -m ledgm.accuracy --tables $(GMID)

bench-tables: setup
	$(PY) -m ledgm.bench tables --out build/bench/gmid

# a whole signoff run of the design, timed, with its ngspice runs, into doc/benchmarks.md; the second
# runs every spec row on buf32's extracted netlist
bench-signoff: cells
	$(PY) -m ledgm.bench signoff --config signoff/$(DESIGN).toml

bench-signoff-extracted: cells
	$(PY) -m ledgm.bench signoff --config signoff/$(DESIGN).toml --define buf32_layout=$(BUILD)/$(DESIGN).gds

# charging rate of every channel of the project's two panels
panel: setup
	$(PY) -m ledgm panel tests/cases/panel_32in.toml --charging --json build/panel/panel_32in.json
	$(PY) -m ledgm panel tests/cases/panel_40in.toml --charging --json build/panel/panel_40in.json

# trim codes of the locked routing lines at tt, from the charge bench's search
trim: cells
	$(PY) -m ledgm trim $(BUILD) --rrouting 0.3k,1.05k,1.8k --corner tt

# the mismatch picture before layout: the mc bench over 20 samples at four corners and both supplies
bench: cells
	$(PY) -m ledgm bench $(BUILD) --benches mc --corners tt,ss_hot,ff_cold,sf_hot --mc 20 \
		--out $(BUILD)/bench/mismatch
	cp $(BUILD)/bench/mismatch/characterisation.md doc/mismatch_$(DESIGN).md

# the picture of buf32's layout in doc/layout_buf32.md
picture: layout
	$(PY) -m ledgm.layout.picture $(BUILD)/buf32.gds doc/layout_buf32.png --top buf32 --width 1200

# buf32's layout checks (drc, lvs, pex), then every check with the spec rows on the schematic
signoff: cells
	signoff run signoff/$(DESIGN).toml --only drc,lvs,pex -D buf32_layout=$(BUILD)/$(DESIGN).gds
	$(PY) -m ledgm signoff $(DESIGN)

test: cells
	$(PY) -m pytest -q tests

pending:
	@cat signoff/pending

clean:
	rm -rf build
