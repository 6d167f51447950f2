export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)
PYTHON ?= python3

all: netlist gds

# netlists from the schematics
netlist: build/netlist/vtc.spice

# xschem quits without a netlist when $HOME has no .xschem folder
build/netlist/vtc.spice: $(SCHEMATICS) Makefile
	mkdir -p $(HOME)/.xschem build/netlist
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o ../build/netlist -N vtc.spice vtc.sch
	test -s $@

# layout from the generator
gds: build/gds/vtc.gds

build/gds/vtc.gds: boats/layout/vtc.py design/vtc.sizes.toml
	mkdir -p build/gds
	klayout -zz -r boats/layout/vtc.py -rd sizes=design/vtc.sizes.toml -rd output=$@
	test -s $@

# tests run in a virtual environment of their own
# The package's requirements are read from pyproject.toml and installed alone, since building the package
# itself would fetch setuptools and wheel, which the project does not import.
VENV := .venv
REQUIREMENTS = $(shell $(PYTHON) -c "import shlex, tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; \
    print(' '.join(map(shlex.quote, p['dependencies'] + p['optional-dependencies']['test'])))")

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet $(REQUIREMENTS)
	touch $@

test: $(VENV)/done
	$(VENV)/bin/python -m pytest -q

signoff: netlist gds
	signoff run signoff/vtc.toml

clean:
	rm -rf build

.PHONY: all netlist gds test signoff clean
