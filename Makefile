PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

GRIP := target/release/grip-rail
VENV := .venv
TILED := npn_ptat
GMID_DEVICES := sg13_hv_nmos sg13_hv_pmos
GMID_LENGTHS := 0.45u,1u,2u,5u,10u

.PHONY: all layout test signoff views check-tile gmid build-gmid check-gmid search sizing build-sizing letter-check clean

all: layout

$(GRIP): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)
	cargo build --release --locked

$(VENV)/bin/python:
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet pytest

# LAYOUT
layout: $(GRIP)
	rm -rf build/place build/cells build/gds build/netlist
	$(GRIP) tile npn --ratio 1:8 --pattern centroid --dummies 1 --units 1 --name npn_ptat
	$(PYTHON_EXE) layout/devices.py --out build/devices build/place/*.json
	for cell in $(TILED); do \
	  $(GRIP) gds $$cell && \
	  $(GRIP) netlist $$cell && \
	  $(PYTHON_EXE) layout/merge.py $$cell --search build/cells --search build/devices --out build/gds/$$cell.gds || exit 1; \
	done

check-tile: layout
	for cell in $(TILED); do $(GRIP) check tile build/gds/$$cell.gds || exit 1; done

# Committed copies of generated views, which signoff holds equal to the built ones
views: layout
	cp build/netlist/*.spice cells/

# GM/ID TABLES
# The committed tables live in tests/cases/gmid; sign-off rebuilds them into build/gmid and holds the two equal
gmid: $(GRIP)
	for device in $(GMID_DEVICES); do $(GRIP) gmid --dev $$device --l $(GMID_LENGTHS) --out tests/cases/gmid || exit 1; done

build-gmid: $(GRIP)
	rm -rf build/gmid build/runs/gmid
	for device in $(GMID_DEVICES); do $(GRIP) gmid --dev $$device --l $(GMID_LENGTHS) --out build/gmid || exit 1; done

check-gmid: build-gmid
	$(GRIP) check gmid build/gmid

# SEARCH
# Cc, the OTA mirrors' step and MN1's gate target need hundreds of runs of the whole loop, so CI never runs the
# search. Its record and report are committed, and the sizing refuses both once they no longer match its inputs.
search: $(GRIP)
	rm -rf build/runs/search
	$(GRIP) size ldo --spec spec/ldo.toml --search

# SIZING
# The committed report is doc/sizing.md; sign-off sizes again into build/sizing and holds the two equal. The tests
# read that same sizing and its run folders, so one sizer run serves both.
# The search's files are taken by wildcard, so that the sizer itself refuses them when they are missing
SIZING_INPUTS := spec/ldo.toml signoff/ldo.limits.toml $(wildcard spec/ldo_search.toml doc/search.md tests/cases/gmid/*/*.csv)

sizing: $(GRIP)
	rm -rf build/runs/size
	$(GRIP) size ldo --spec spec/ldo.toml --doc doc/sizing.md

build/sizing/ldo.json: $(GRIP) $(SIZING_INPUTS)
	rm -rf build/sizing build/runs/size
	$(GRIP) size ldo --spec spec/ldo.toml --doc build/sizing/sizing.md

build-sizing: build/sizing/ldo.json

# STUDIES
letter-check: $(GRIP)
	cargo run --release --locked --example letter_check

# TESTS AND SIGN-OFF
test: $(GRIP) $(VENV)/bin/python build/sizing/ldo.json
	cargo test --release --locked
	$(VENV)/bin/python -m pytest -q tests

signoff: check-tile check-gmid build-sizing
	signoff run signoff/ldo.toml

clean:
	rm -rf build target $(VENV)
