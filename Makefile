# PROBIQ: circuits, benches, model and sign-off

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# a Python that has the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LAYOUT := build/layout/biquad_hq.gds
MERGED := build/extracted/biquad_hq_merged.spice

.PHONY: setup test pytest signoff typical crossings plots records clean layout extraction picture datasheet

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet "numpy>=2" "scipy>=1.13" "matplotlib>=3.8" "pytest>=8"
	touch $@

pytest: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider

# every configuration in signoff/, whole; a failed one fails the target after all have run
signoff: setup extraction
	@status=0; for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || status=1; done; exit $$status

test: pytest signoff

# every bench of signoff/probiq.toml once at the typical corner, side by side on up to JOBS cores with one ngspice
# thread each, each bench's log printed whole when it ends; a failed bench or a missed row fails the target after
# all have run. BENCHES picks a subset, for example make typical BENCHES="model startup".
TYPICAL := build/typical
JOBS ?= $(shell nproc)
BENCHES ?= $(shell awk '/^\[/ {section = $$0} section == "[[bench]]" && $$1 == "name" {gsub(/"/, "", $$3); print $$3}' signoff/probiq.toml)

typical: setup extraction
	rm -rf $(TYPICAL) && mkdir -p $(TYPICAL)
	@$(MAKE) --no-print-directory -k -j$(JOBS) --output-sync=target $(BENCHES:%=$(TYPICAL)/%.log) || \
		{ echo "typical: failed: $$(cd $(TYPICAL) && ls *.failed | sed 's/\.failed$$//' | tr '\n' ' ')"; exit 1; }

# the whole log is kept in a file and printed once the run ends, so that parallel runs do not interleave
$(TYPICAL)/%.log:
	@signoff sim signoff/probiq.toml $* --corner typical --samples 0 --out $(TYPICAL)/$* > $@ 2>&1 || touch $(TYPICAL)/$*.failed
	@echo "== $*"; cat $@
	@test ! -e $(TYPICAL)/$*.failed

# each block's shortest bench once at every crossing of the corner ranges, two runs at a time, then the record
# in doc/crossings.md; a missed or failed line fails the target after the record is written
CROSSINGS := crossings/probiq.toml

crossings: setup extraction
	rm -rf build/crossings && mkdir -p build/crossings
	date -u '+%Y-%m-%d %H:%M UTC' > build/crossings/started
	$(MAKE) --no-print-directory -j2 $$($(PYTHON) -m probiq.crossings runs $(CROSSINGS) build/crossings)
	$(PYTHON) -m probiq.crossings record $(CROSSINGS) build/crossings --commit "$$(git describe --always --dirty)" \
		--date "$$(cat build/crossings/started)" --output doc/crossings.md

# a run that fails still leaves its log, which the record reads
build/crossings/%.log:
	@mkdir -p $(@D)
	-signoff sim $(CROSSINGS) $(notdir $*) --corner $(notdir $(@D)) --samples 0 --out build/crossings/$* > $@ 2>&1

# the datasheet's tables from a whole run of signoff/probiq.toml (RUN), naming the commit that it ran (COMMIT)
RUN ?= build/signoff/probiq
COMMIT ?= $(shell git describe --always --dirty)

datasheet: setup
	$(PYTHON) -m probiq.datasheet $(RUN) --commit "$(COMMIT)" --date "$$(date -u -r $(RUN)/spec/values.csv '+%Y-%m-%d')"

# the datasheet's plots: one run each at typical, two at a time, then the PNGs and doc/plots.md; a failed run
# fails the target before anything is drawn
PLOTS := plots/probiq.toml
PLOT_RUNS := response wake noise

plots: setup extraction
	rm -rf build/plots && mkdir -p build/plots
	date -u '+%Y-%m-%d %H:%M UTC' > build/plots/started
	$(MAKE) --no-print-directory -k -j2 $(PLOT_RUNS:%=build/plots/%.log)
	$(PYTHON) -m plots.draw build/plots --commit "$$(git describe --always --dirty)" \
		--date "$$(cat build/plots/started)" --output doc

build/plots/%.log:
	@mkdir -p $(@D)
	signoff sim $(PLOTS) plot_$* --corner typical --samples 0 --out build/plots/$* > $@ 2>&1 || { tail -n 20 $@; exit 1; }

# the long records on the model (records/model.toml), two runs at a time, then the record in doc/model_records.md
# and its two pictures; a failed run, point or sample fails the target after the record is written
RECORDS := build/records
RECORDS_CONFIG := records/model.toml

records: setup extraction
	rm -rf $(RECORDS) && mkdir -p $(RECORDS)
	date -u '+%Y-%m-%d %H:%M UTC' > $(RECORDS)/started
	$(MAKE) --no-print-directory -j2 $$($(PYTHON) -m model.records runs $(RECORDS))
	$(MAKE) --no-print-directory $(RECORDS)/samples/model_mismatch.log
	$(PYTHON) -m model.records record $(RECORDS) --commit "$$(git describe --always --dirty)" \
		--date "$$(cat $(RECORDS)/started)" --output doc/model_records.md

# signoff runs the two samples at once, so this run is made alone
$(RECORDS)/samples/model_mismatch.log:
	@mkdir -p $(@D)
	-signoff sim $(RECORDS_CONFIG) model_mismatch --corner typical --samples 2 --out $(RECORDS)/samples/model_mismatch > $@ 2>&1

$(RECORDS)/%.log:
	@mkdir -p $(@D)
	-signoff sim $(RECORDS_CONFIG) $(notdir $*) --corner $(notdir $(@D)) --samples 0 --out $(RECORDS)/$* > $@ 2>&1

# biquad_hq from the kit's PCells, sized from circuits/gm_cell.sp and circuits/biquad_hq.sp
# it takes a second, so it is always redone
layout:
	$(KLAYOUT_PYTHON) layout/biquad_hq.py $(LAYOUT)

# Magic's extraction, with the fingers that it writes one by one merged into multi-finger devices; both sign-off
# configurations simulate the merged netlist
extraction: setup layout
	signoff extract -D merged= signoff/biquad_hq.toml biquad_hq --to build/extracted/magic
	$(PYTHON) -m probiq.extraction build/extracted/magic/biquad_hq.spice $(MERGED)

# the committed picture of the layout
picture: layout
	QT_QPA_PLATFORM=offscreen klayout -zz -r layout/snapshot.py -rd gds=$(LAYOUT) -rd png=doc/biquad_hq_layout.png

clean:
	rm -rf build
