# PROBIQ: circuits, benches, model and sign-off

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

BENCHES := edge ripple hd3 gm_gain wake noise power disabled function stability startup

# a Python that has the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LAYOUT := build/layout/biquad_hq.gds

.PHONY: setup test pytest signoff signoff-hq typical clean layout picture

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet "numpy>=2" "scipy>=1.13" "matplotlib>=3.8" "pytest>=8"
	touch $@

pytest: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider

signoff: setup layout
	signoff run signoff/probiq.toml

signoff-hq: setup layout
	signoff run signoff/biquad_hq.toml

test: pytest signoff signoff-hq

# every bench once at the typical corner, printing its rows; a missed row fails the target after all have run
typical: setup
	@status=0; for bench in $(BENCHES); do echo "== $$bench"; signoff sim signoff/probiq.toml $$bench --corner typical --samples 0 || status=1; done; exit $$status

# biquad_hq from the kit's PCells, sized from circuits/gm_cell.sp and circuits/biquad_hq.sp
# it takes a second, so it is always redone
layout:
	$(KLAYOUT_PYTHON) layout/biquad_hq.py $(LAYOUT)

# the committed picture of the layout
picture: layout
	QT_QPA_PLATFORM=offscreen klayout -zz -r layout/snapshot.py -rd gds=$(LAYOUT) -rd png=doc/biquad_hq_layout.png

clean:
	rm -rf build
