# Hayslew

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The whole channel takes most of the time, so it starts first and the
# smaller configurations run one after another beside it.
SIGNOFF_RUNS := signoff-hayslew $(filter-out signoff-hayslew,$(patsubst signoff/%.toml,signoff-%,$(SIGNOFF_CONFIGS)))

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CROSSINGS := ss_hot_hv,ff_hot_lv,ff_cold_lv,ss_hot_bcs,ff_cold_wcs,sf_hot_hv,sf_hot_lv,fs_cold_lv,fs_cold_hv

.PHONY: function layout macro model flow decode-netlist symbol logic test pytest signoff crossings slew-currents clean

# whole circuit at the typical corner: the three gains and the output common mode
function: layout
	signoff sim signoff/hayslew.toml function --corner tt --samples 0 --at vdd=1.2 --at vcm_in=0.3 --out build/function
	@grep -h -E '^(gain_db_[0-9]+|vocm_error_mv) = ' build/function/spec/function/*/run.log

# drawn blocks from their scripts, the gain decoder from the flow, and the macro
BLOCK_GDS := $(foreach block,ota cmfb gain_network bias vg_hold gain_decode,build/gds/$(block).gds)

layout: $(BLOCK_GDS) build/gds/hayslew.gds

build/gds/%.gds: layout/%.py layout/kit.py
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(PYTHON_EXE) layout/$*.py $@

# channel macro and its abstract, from the drawn blocks
macro: build/gds/hayslew.gds

build/gds/hayslew.gds: layout/hayslew.py layout/kit.py circuit/hayslew.spice $(BLOCK_GDS)
	@mkdir -p build/gds build/lef build/tmp/hayslew
	TMPDIR=$(CURDIR)/build/tmp/hayslew $(PYTHON_EXE) layout/hayslew.py $@ --lef build/lef/hayslew.lef

build/gds/gain_decode.gds: rtl/gain_decode.sv flow/config.mk flow/constraint.sdc flow/pins.tcl flow/finish.tcl flow/timing.tcl flow/run.sh
	bash flow/run.sh

# behavioural model, compiled for ngspice
model: build/model/hayslew.osdi

build/model/hayslew.osdi: model/hayslew.va
	@mkdir -p build/model
	openvaf $< -o $@

# gain decoder through the stock flow: figures and the transistor view in
# build/flow, the layout in build/gds
flow:
	bash flow/run.sh

# the flow's transistor view over the committed one
decode-netlist: flow
	cp build/flow/gain_decode.spice circuit/gain_decode.spice

# example schematic with the channel's symbol, netlisted by xschem without X
symbol:
	bash xschem/netlist.sh xschem/hayslew_example.sch build/xschem

# gain decoder reset test and its testbench around the model
logic: model
	bash bench/logic.sh

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the rebuilt check reads the flow's netlist, the model and logic testbenches the model;
# the flow goes first, so the layout target finds the decoder's GDS up to date
signoff: flow layout model
	$(MAKE) --no-print-directory -O -j 2 $(SIGNOFF_RUNS)

signoff-%:
	@echo "== signoff run signoff/$*.toml"
	@signoff run signoff/$*.toml

# each block's short testbenches at the crossings of the supply, temperature
# and process ranges; the table lands in build/crossings/spec/table.md
crossings: layout
	signoff sim bench/crossings.toml function stability startup closed_loop slew noise headroom \
		--corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings

clean:
	rm -rf build spec

# stage currents for 25 V/us from the last sign-off run's operating points
slew-currents:
	@for op in build/signoff/hayslew/spec/slew_bound/*/slew_bound.op; do \
		echo "== $$op"; \
		$(PYTHON) design/slew_bound.py $$op --target 25e6 || exit $$?; \
	done

# datasheet curves and the model's long records, outside CI
CURVE_VENV := build/curves_venv
# The plots are tracked, so a tree is dirty only where its sources differ.
CURVE_RUN = --date $$(date -u +%F) --commit $$(git describe --always)$$(git diff --quiet HEAD -- . ':!doc/*.png' || echo -dirty)
RECORD_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

.PHONY: curves records records-slew records-noise records-two-tone record-cards

# matplotlib and numpy for the plots, from PyPI
$(CURVE_VENV)/bin/python:
	/usr/bin/python3 -m venv $(CURVE_VENV)
	$(CURVE_VENV)/bin/pip install -q --disable-pip-version-check matplotlib numpy

# curves on the extracted core, plotted into doc/
curves: layout $(CURVE_VENV)/bin/python
	rm -rf build/curves
	signoff sim bench/curves.toml curve_gain curve_noise curve_step --corner tt,ss_hot,ff_cold \
		--samples 0 -j 2 --out build/curves/main
	signoff sim bench/curves.toml curve_step --corner ss_cold,ff_hot --samples 0 -j 2 --out build/curves/step
	signoff sim bench/curves.toml curve_hd3 --corner tt --samples 0 -j 1 --out build/curves/hd3
	$(CURVE_VENV)/bin/python doc/curves.py curves --runs build/curves --out doc $(CURVE_RUN)

records: records-slew records-noise records-two-tone

# model cards at each corner, from the model testbench
record-cards: layout build/model/hayslew.osdi
	bash bench/records/run.sh cards $(RECORD_CORNERS)

# slew rate against load, model at each corner and transistors at tt
records-slew: record-cards $(CURVE_VENV)/bin/python
	rm -rf build/records/core
	signoff sim bench/curves.toml record_slew_load --corner tt --samples 0 -j 1 --out build/records/core
	bash bench/records/run.sh slew_load $(RECORD_CORNERS) > build/records/slew_load.log 2>&1; \
		status=$$?; cat build/records/slew_load.log; exit $$status
	$(CURVE_VENV)/bin/python doc/curves.py records --records build/records --out doc $(CURVE_RUN)

# output noise at each code on the model
records-noise: record-cards
	bash bench/records/run.sh noise tt > build/records/noise.log 2>&1; \
		status=$$?; cat build/records/noise.log; exit $$status

# two tones near 1 MHz at 12 dB on the model, spectrum and IM3
records-two-tone: record-cards
	bash bench/records/run.sh two_tone tt > build/records/two_tone.log 2>&1; \
		status=$$?; cat build/records/two_tone.log; exit $$status
