# sar10 build and checks

SHELL := /bin/bash
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON ?= python3
PYTHON_EXE ?= python3
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out signoff/%.limits.toml signoff/wip_%.toml,$(CONFIGS))

.PHONY: setup all tables vvp synth layout layout-png flow test pytest signoff convert hold datasheet clean

all: tables vvp synth layout

# Python packages of the model and benches
setup: $(VENV)/bin/pytest

$(VENV)/bin/pytest: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# sizing tables from ngspice
tables: setup
	$(PYTHON) scripts/tables.py

# controller for d_cosim, with the kit's clock gate model
# Icarus declines the specify blocks of the kit's models, so its messages go to a log.
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
vvp: build/sar_ctrl.vvp

build/sar_ctrl.vvp: rtl/sar_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ -l $(STDCELL)/verilog/sg13g2_udp.v -l $(STDCELL)/verilog/sg13g2_stdcell.v $< \
	  > build/sar_ctrl.vvp.log 2>&1 || { cat build/sar_ctrl.vvp.log; exit 1; }

# controller synthesis and layout
synth: build/synth/sar_ctrl.v

build/synth/sar_ctrl.v: rtl/sar_ctrl.sv
	mkdir -p build/synth
	yosys -q -p "read_liberty -lib $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; read_slang $<; synth -top sar_ctrl; dfflibmap -liberty $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; abc -liberty $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; opt_clean; write_verilog -noattr $@"

# capacitor core and comparator layouts and their pictures
layout: setup
	$(VENV)/bin/python layout/cdac.py --out build/layout/cdac.gds
	$(VENV)/bin/python layout/comp.py --out build/layout/comp.gds

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py --gds build/layout/comp.gds --out doc/plots/comp_layout.png --width 800 \
	  --layers 1/0,5/0,31/0,8/0,10/0,30/0,50/0,36/0,126/0

flow:
	FLOW_WORK=$(CURDIR)/build/flow bash flow/run.sh

# tests and sign-off
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# Tables are left out here because make all regenerates them, which takes a minute of CPU.
signoff: setup vvp synth layout
	bash scripts/signoff_all.sh $(SIGNOFF_CONFIGS)

# single runs at one corner
convert: setup vvp layout
	signoff sim signoff/sar10.toml convert --corner typ

hold: setup layout
	signoff sim signoff/sar10.toml hold --corner fast_hot

# datasheet plots from the last sign-off run
RUN ?= build/signoff/sar10

datasheet: setup layout-png $(RUN)/report.json
	$(PYTHON) scripts/plots.py --run $(RUN)

# Make a sign-off run of its own when there is none to draw from.
build/signoff/sar10/report.json:
	$(MAKE) setup all
	bash scripts/signoff_all.sh signoff/sar10.toml

clean:
	rm -rf build spec
