PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

GRIP := target/release/grip-rail
VENV := .venv
TILED := npn_ptat

.PHONY: all layout test signoff views check-tile clean

all: layout

$(GRIP): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	cargo build --release --locked

$(VENV)/bin/python:
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet pytest

# LAYOUT
layout: $(GRIP)
	rm -rf build/place build/devices build/cells build/gds build/netlist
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

# TESTS AND SIGN-OFF
test: $(GRIP) $(VENV)/bin/python
	cargo test --release --locked
	$(VENV)/bin/python -m pytest -q tests

signoff: check-tile
	signoff run signoff/ldo.toml

clean:
	rm -rf build target $(VENV)
