# skaqpll: build, the typical closed loop, and the tests.
#   make          the typical closed loop on transistors: prints its figures, writes doc/lock.png
#   make test     everything CI runs (.ci/run): installs, builds, pytest, signoff run
#   make logic-bench  the logic's RTL in Icarus around the model, against its reference
#   make layout   the TA's layout, build/layout/ta.gds (make layout-png: its picture for the docs)
PYTHON ?= python3
BUILD  := build

.PHONY: all deps rtl sizing loop test check pytest rtl-test signoff behav-loop logic-bench clean \
	layout extract layout-png

all: deps rtl loop

# Python packages the benches, the model and the tests import.
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

include rtl/Makefile.inc

# The logic for d_cosim (the loop bench builds its own copy with its configuration built in).
rtl: logic-vvp

# Sizing tables (gm/ID, HBT fT and delay) at the typical corner, into build/sizing/tt.
sizing:
	$(PYTHON) sizing/mos.py
	$(PYTHON) sizing/hbt.py

# The typical closed loop on transistors, as the loop bench runs it, with its plot.
loop: rtl
	$(PYTHON) benches/loop.py --plot doc/lock.png

# The loop closed on behavioural blocks (development; not part of sign-off).
behav-loop: rtl
	$(PYTHON) benches/loop.py --behav all --plot $(BUILD)/behav-lock.png

# The logic bench: RTL (cocotb, Icarus) closed around the phase-domain model, every output
# against the bit-exact reference each cycle; then the reset test. Prints failures = N.
logic-bench:
	$(PYTHON) benches/logic.py

# The TA's layout, drawn by its gdstk script (a build output, never committed).
layout: $(BUILD)/layout/ta.gds

$(BUILD)/layout/ta.gds: layout/ta.py
	$(PYTHON) layout/ta.py

# Its extraction (Magic's, by signoff extract), exactly parallel devices merged, which both
# configurations simulate (their `extracted` key).
extract: $(BUILD)/extracted/ta_merged.spice

$(BUILD)/extracted/ta_merged.spice: $(BUILD)/layout/ta.gds blocks/ta.sp layout/ta_merged.py
	signoff extract -D extracted= --out $(BUILD)/signoff/ta-extract signoff/ta.toml ta
	$(PYTHON) layout/ta_merged.py $(BUILD)/extracted/ta.spice $@

# The picture of the TA's layout in doc/ (KLayout's Python module; not part of check).
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-png: layout
	$(KLAYOUT_PYTHON) doc/ta_layout_png.py

test:
	bash .ci/run

check: rtl pytest rtl-test extract signoff

pytest:
	$(PYTHON) -m pytest -q tests

rtl-test: logic-test logic-synth

# Both configurations, the drawn TA's (DRC, LVS, extraction and six ta bench runs: minutes on
# the whole machine) first, then the whole IP's; both run even when the first fails. At a lower
# priority beside the other, the ta bench's runs did not finish within their time-out.
signoff: extract
	@rc=0; echo "== signoff run signoff/ta.toml"; signoff run signoff/ta.toml || rc=$$?; \
	echo "== signoff run signoff/skaqpll.toml"; signoff run signoff/skaqpll.toml || rc=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$rc

clean:
	rm -rf $(BUILD)
