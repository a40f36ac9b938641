# Hayslew

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CROSSINGS := ss_hot_hv,ff_hot_lv,ff_cold_lv,ss_hot_bcs,ff_cold_wcs

.PHONY: function layout test pytest signoff crossings slew-currents clean

# whole circuit at the typical corner: the three gains and the output common mode
function:
	signoff sim signoff/hayslew.toml function --corner tt

# drawn core, from its scripts
layout: build/gds/ota.gds build/gds/cmfb.gds

build/gds/%.gds: layout/%.py layout/kit.py
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(PYTHON_EXE) layout/$*.py $@

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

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
