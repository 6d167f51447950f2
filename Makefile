export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)
PYTHON ?= python3
VENV := .venv

all: netlist gds lef

# netlists from the schematics
netlist: build/netlist/vtc.spice

# sizes stamped into the schematics first
# xschem quits without a netlist when $HOME has no .xschem folder
build/netlist/vtc.spice: $(SCHEMATICS) design/vtc.sizes.toml $(VENV)/done Makefile
	$(VENV)/bin/python -m boats apply
	mkdir -p $(HOME)/.xschem build/netlist
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o ../build/netlist -N vtc.spice vtc.sch
	test -s $@

# layout from the generator
gds: build/gds/vtc.gds

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and removes them,
# so generators that start together, as the planted faults' builds do, can lose each other's. Each run gets a
# temporary folder of its own.
build/gds/vtc.gds: boats/layout/vtc.py design/vtc.sizes.toml
	mkdir -p build/gds
	scratch=$$(mktemp -d) && TMPDIR=$$scratch klayout -zz -r boats/layout/vtc.py -rd sizes=design/vtc.sizes.toml \
	    -rd output=$@; status=$$?; rm -rf $$scratch; exit $$status
	test -s $@

# own layout check: guard ring, source dummies, well spacing and the RAMP shield
layout-check: build/gds/vtc.gds $(VENV)/done
	$(VENV)/bin/python -m boats.layout.check --gds build/gds/vtc.gds --sizes design/vtc.sizes.toml

check-layout: layout-check

.PHONY: layout-check check-layout

# LEF abstract from the GDS
lef: build/lef/vtc.lef

build/lef/vtc.lef: build/gds/vtc.gds boats/views/lef.py $(VENV)/done
	$(VENV)/bin/python -m boats.views.lef --gds build/gds/vtc.gds --out $@

.PHONY: lef

# hand-over views: the LEF, and the datasheet with its plots from the sign-off run in build/signoff/vtc
# COMMIT names the commit of that run, which is HEAD only when the run was made there.
COMMIT ?= $(shell git rev-parse --short HEAD)
RUN_LABEL ?= signoff run signoff/vtc.toml
views: lef $(VENV)/done
	$(VENV)/bin/python -m boats.views.datasheet --run build/signoff/vtc --commit $(COMMIT) \
	    --run-label "$(RUN_LABEL)" --out doc/datasheet.rst

.PHONY: views

# tests run in a virtual environment of their own
# The package's requirements are read from pyproject.toml and installed alone, since building the package
# itself would fetch setuptools and wheel, which the project does not import.
REQUIREMENTS = $(shell $(PYTHON) -c "import shlex, tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; \
    print(' '.join(map(shlex.quote, p['dependencies'] + p['optional-dependencies']['test'])))")

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet $(REQUIREMENTS)
	touch $@

test: $(VENV)/done
	$(VENV)/bin/python -m pytest -q

# starting sizes from the equation layer, into the sizes file
start: $(VENV)/done
	$(VENV)/bin/python -m boats start

# derived numbers of the equation layer at every corner
equations: $(VENV)/done
	$(VENV)/bin/python -m boats equations

# sizing by simulation, 200 trials each of TPE, random search and NSGA-II; report and front in build/optimise
optimise: $(VENV)/done build/netlist/vtc.spice
	$(VENV)/bin/python -m boats optimise --trials 200

.PHONY: optimise

# batch runner against one ngspice process per candidate, on the cores this make may use
bench-runner: $(VENV)/done build/netlist/vtc.spice
	$(VENV)/bin/python -m boats.ngspice build/netlist/vtc.spice

.PHONY: bench-runner

# transient-noise check of the noise figure, a static record and 200 ramps at tt on the schematic
characterise: $(VENV)/done build/netlist/vtc.spice
	$(VENV)/bin/python -m boats.jitter --netlist build/netlist/vtc.spice --ramps 200 --out build/jitter

.PHONY: characterise

signoff: netlist gds lef
	signoff run signoff/vtc.toml

# substrate PNP of the clamp and VIN protection junctions, run once outside CI
# The pnp deck runs on the schematic, since its variant of the cell is written from the schematic's netlist. The
# ramp testbench then runs on the extracted cell with the PNP, as a deck made from benches/ramp.sp, which also holds
# the cell itself, since signoff runs no deck without it.
study-pnp: build/netlist/vtc.spice build/gds/vtc.gds benches/pnp_variant.py benches/pnp.sp benches/ramp.sp \
    $(VENV)/done
	mkdir -p build/study
	$(VENV)/bin/python benches/pnp_variant.py build/netlist/vtc.spice build/study/vtc_pnp.spice
	signoff sim signoff/vtc_crossings.toml pnp ramp --schematic --samples 0 \
	    --corner tt,ss_hot,ff_cold,ss_cold_3v6,cross_ff_hot_3v0 --out build/study/pnp
	signoff extract signoff/vtc.toml vtc
	$(VENV)/bin/python benches/pnp_variant.py build/extracted/vtc.spice build/study/vtc_pnp_extracted.spice
	sed -e 's/^\(xdut .*\) vtc$$/\1 vtc_pnp/' -e '1a .include $$ROOT/build/study/vtc_pnp_extracted.spice' \
	    -e '/^xdut /a Ijunction vdd junction_ibias 5u' \
	    -e '/^xdut /a xjunction vdd 0 junction_ibias vin rst junction_ramp junction_out vtc' \
	    benches/ramp.sp > build/study/pnp_ramp.sp
	grep -q '^xdut .* vtc_pnp$$' build/study/pnp_ramp.sp
	signoff sim signoff/vtc_crossings.toml pnp_ramp ramp --samples 0 \
	    --corner tt,ss_hot,ff_cold,ss_cold_3v6,cross_ff_hot_3v0 --out build/study/pnp_extracted

.PHONY: study-pnp

# noise testbench over a fresh draw of samples at ff_cold and ss_hot, run outside CI
noise-draw: build/netlist/vtc.spice build/gds/vtc.gds $(VENV)/done
	signoff sim signoff/vtc.toml noise --corner ss_hot,ff_cold --samples 40 --seed 22122027 --out build/study/noise_draw

.PHONY: noise-draw

clean:
	rm -rf build

.PHONY: all netlist gds test start equations signoff clean
