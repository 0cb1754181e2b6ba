PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KIT := $(PDK_ROOT)/ihp-sg13g2
CONFIG := signoff/clearswing.toml
LIMITS := signoff/clearswing.limits.toml
# The drawn cells come from the one list of families in clearswing/cells.
CELLS := $(shell $(PYTHON) -m clearswing.cells)
ifeq ($(CELLS),)
$(error no cells from '$(PYTHON) -m clearswing.cells')
endif
CORNERS := typ slow
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/csw_site.lef
EXTRACTED := build/extracted/.done
RESULTS := $(CORNERS:%=build/characterise/%.json)
LIB := $(CORNERS:%=build/lib/clearswing_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)

.PHONY: all venv devices gds lef extract characterise lib verilog views tunits windows sharing signoff test clean

all: views

views: lef lib verilog

# PYTHON ENVIRONMENT
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

# DEVICE BODIES FROM THE KIT'S PCELLS, RESISTORS SIZED ON ITS MODEL
devices: build/devices/devices.json

build/devices/resistors.json: clearswing/sizing.py clearswing/template.py $(VENV)/.installed
	$(PY) -m clearswing.sizing

build/devices/devices.json: build/devices/resistors.json scripts/export_devices.py clearswing/template.py clearswing/schematic.py cells/csw_bias.cdl
	@test -d "$(KIT)" || { echo "error: no kit at $(KIT); set PDK_ROOT" >&2; exit 1; }
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz -r scripts/export_devices.py -rd out=build/devices

# LAYOUT
gds: $(GDS)

build/gds/%.gds: cells/%.cdl build/devices/devices.json clearswing/*.py clearswing/cells/*.py $(VENV)/.installed
	$(PY) -m clearswing.build gds $*

# ABSTRACTS
lef: $(LEF)

build/lef/%.lef: build/gds/%.gds cells/%.cdl clearswing/views/lef.py $(VENV)/.installed
	$(PY) -m clearswing.build lef $*

build/lef/csw_site.lef: clearswing/template.py clearswing/views/lef.py $(VENV)/.installed
	$(PY) -m clearswing.build site

# EXTRACTION
extract: $(EXTRACTED)

$(EXTRACTED): $(GDS) $(CELLS:%=cells/%.cdl) $(CONFIG)
	signoff extract $(CONFIG) $(CELLS)
	touch $@

# CHARACTERISATION AND LIBERTY
characterise: $(RESULTS)

$(RESULTS) &: $(EXTRACTED) $(LEF) clearswing/characterise.py clearswing/bias_model.py clearswing/spice.py clearswing/template.py $(CONFIG) $(LIMITS)
	$(PY) -m clearswing.characterise

lib: $(LIB)

$(LIB) &: $(RESULTS) clearswing/views/liberty.py
	$(PY) -m clearswing.build lib

# LOGIC MODELS
verilog: $(VERILOG)

build/verilog/%.v: cells/%.cdl build/lib/clearswing_typ.lib clearswing/views/verilog.py $(VENV)/.installed
	$(PY) -m clearswing.build verilog $*

# T UNITS AND SWING OF CSW_BUF
tunits: $(RESULTS)
	$(PY) -m clearswing.tunits

# OUTPUT WINDOWS OF CSW_LS
windows: $(RESULTS)
	$(PY) -m clearswing.windows

# TWO BIAS CELLS ON ONE VBN NET
sharing: $(VENV)/.installed
	$(PY) -m clearswing.benches.sharing

# SIGN-OFF
# The bias bench reads the extracted csw_buf netlists.
signoff: views $(EXTRACTED)
	signoff run $(CONFIG)

test: views $(EXTRACTED)
	$(PY) -m pytest -q
	signoff run $(CONFIG)

clean:
	rm -rf build
