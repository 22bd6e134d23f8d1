PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
DESIGN ?= buf32
PANEL ?= tests/cases/panel_32in.toml
BUILD := build/$(DESIGN)
EXTRACTED := build/extracted
GMID := build/gmid
SIGNED := build/signoff/$(DESIGN).done
export PDK_ROOT ?= /opt/pdk

# what the sizing, the drawing and the benches are made from
SOURCES := $(wildcard ledgm/*.py ledgm/layout/*.py templates/*.sp) pyproject.toml
SPEC := signoff/$(DESIGN).toml signoff/$(DESIGN).limits.toml

.PHONY: all setup lock size schematics layout cells extract bank tables tables-accuracy bench-tables bench-signoff panel trim bench picture signoff test pending clean

all: signoff bank tables panel trim

setup: $(VENV)/done

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# maintainers only: copy the locked specification; the copies are never edited
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# gm/ID tables of both 5 V transistors at every corner of the specification, and the Pelgrom coefficients
tables: $(GMID)/index.json

$(GMID)/index.json: | setup
	$(PY) -m ledgm tables --out $(GMID)

# The buffer sized for the 32-inch panel: sizes.json, the schematic and netlist of buf32, the bench decks.
# The sized point misses the offset and latch relations (doc/sizing_buf32.md), so it is written with
# --study: ledgm size prints the refusal and sizes.json lists it, and the benches measure the point.
# Each step is a file target, so that make test, signoff and trim do not size and draw it again.
size: $(BUILD)/sizes.json

$(BUILD)/sizes.json: $(GMID)/index.json $(PANEL) $(SOURCES) $(SPEC) | setup
	$(PY) -m ledgm size $(PANEL) --out $(BUILD) --study

schematics: $(BUILD)/rgd_bank.spice

$(BUILD)/rgd_bank.spice: $(BUILD)/sizes.json
	$(PY) -m ledgm schematic $(BUILD)

layout: $(BUILD)/$(DESIGN).gds

$(BUILD)/$(DESIGN).gds: $(BUILD)/sizes.json
	$(PY) -m ledgm layout $(BUILD)

cells: schematics layout

extract: $(EXTRACTED)/rgd_bank.spice

$(EXTRACTED)/rgd_bank.spice: $(BUILD)/rgd_bank.spice $(BUILD)/$(DESIGN).gds
	signoff extract signoff/$(DESIGN).toml rgd_bank inpair_n inpair_p

bank: extract
	$(PY) -m ledgm bank $(EXTRACTED)/rgd_bank.spice --json $(BUILD)/rgd_bank_r.json

tables-accuracy: tables
	$(PY) -m ledgm.accuracy --tables $(GMID)

bench-tables: setup
	$(PY) -m ledgm.bench tables --out build/bench/gmid

# The one sign-off run of the design: drc, lvs and pex of every layout, every spec row on buf32's
# extracted netlist, and the planted faults. The tests read its run folders in build/signoff/$(DESIGN),
# so it comes first; a run that ends SIGNOFF OPEN or PASS leaves $(SIGNED).
signoff: $(SIGNED)

$(SIGNED): $(BUILD)/rgd_bank.spice $(BUILD)/$(DESIGN).gds $(SPEC) $(wildcard tests/faults/*.patch) signoff/pending
	rm -f $@
	signoff run signoff/$(DESIGN).toml
	touch $@

# the same run, timed with its ngspice runs, into doc/benchmarks.md
bench-signoff: cells
	$(PY) -m ledgm.bench signoff --config signoff/$(DESIGN).toml

# charging rate of every channel of the project's two panels
panel: setup
	$(PY) -m ledgm panel tests/cases/panel_32in.toml --charging --json build/panel/panel_32in.json
	$(PY) -m ledgm panel tests/cases/panel_40in.toml --charging --json build/panel/panel_40in.json

# trim codes of the locked routing lines at tt, from the charge bench's search
trim: $(BUILD)/trim.json

$(BUILD)/trim.json: $(BUILD)/rgd_bank.spice $(BUILD)/$(DESIGN).gds
	$(PY) -m ledgm trim $(BUILD) --rrouting 0.3k,1.05k,1.8k --corner tt

# the mismatch picture: the mc and latch benches over 20 samples at four corners and both supplies
bench: cells
	$(PY) -m ledgm bench $(BUILD) --benches mc,latch --corners tt,ss_hot,ff_cold,sf_hot --mc 20 \
		--out $(BUILD)/bench/mismatch
	cp $(BUILD)/bench/mismatch/characterisation.md doc/mismatch_$(DESIGN).md

# the picture of buf32's layout in doc/layout_buf32.md
picture: layout
	$(PY) -m ledgm.layout.picture $(BUILD)/buf32.gds doc/layout_buf32.png --top buf32 --width 1200

# the tests compare the trim codes and several figures with the sign-off run's folders
test: $(SIGNED) $(BUILD)/trim.json
	$(PY) -m pytest -q --durations=25 tests

pending:
	@cat signoff/pending

clean:
	rm -rf build
