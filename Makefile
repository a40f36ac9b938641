# Hayslew

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: function test pytest signoff slew-currents clean

# whole circuit at the typical corner: the three gains and the output common mode
function:
	signoff sim signoff/hayslew.toml function --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

clean:
	rm -rf build spec

# stage currents for 25 V/us from the last sign-off run's operating points
slew-currents:
	@for op in build/signoff/hayslew/spec/slew_bound/*/slew_bound.op; do \
		echo "== $$op"; \
		$(PYTHON) design/slew_bound.py $$op --target 25e6 || exit $$?; \
	done
