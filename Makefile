PYTHON ?= python3.11
VENV := .venv
VPY := $(VENV)/bin/python
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk

export PDK_ROOT
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PIP_DISABLE_PIP_VERSION_CHECK := 1

CONFIGS := primitives cascode driver doherty_pa

.PHONY: all setup gds netlists views extracted widespace test pa signoff commit-netlists clean

all: views

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

gds:
	$(KLAYOUT) -zz -r scripts/build_gds.py -rd outdir=build/gds

netlists: setup
	$(VPY) -m kusrfcells.netlist --out build/netlist

views: gds netlists

# cut views without their inductors, Magic's netlists of them, then the inductors put back
extracted: views
	rm -rf build/cut build/extracted/*_cut.spice
	$(KLAYOUT) -zz -r scripts/build_gds.py -rd outdir=build/cut -rd cut=1
	$(VPY) -m kusrfcells.netlist --cut --out build/cut
	signoff extract signoff/cut.toml
	$(VPY) -m kusrfcells.extracted

# width-dependent metal spacing (M1.e, M1.f, Mn.e, Mn.f), which the kit's deck misses between two wide lines
widespace: gds
	$(KLAYOUT) -zz -r scripts/wide_space.py -rd gds="$$(echo build/gds/*.gds)"

commit-netlists: netlists
	cp build/netlist/*.spice netlist/

test: views extracted
	$(VPY) -m pytest -q

pa: extracted
	signoff run signoff/doherty_pa.toml

signoff: views
	@for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

clean:
	rm -rf build
