# skaqpll: build, the typical closed loop, and the tests.
#   make          the typical closed loop on transistors: prints its figures, writes doc/lock.png
#   make test     everything CI runs (.ci/run): installs, builds, pytest, signoff run
#   make logic-bench  the logic's RTL in Icarus around the model, against its reference
PYTHON ?= python3
BUILD  := build

.PHONY: all deps rtl sizing loop test check pytest rtl-test signoff behav-loop logic-bench clean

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

test:
	bash .ci/run

check: rtl pytest rtl-test signoff

pytest:
	$(PYTHON) -m pytest -q tests

rtl-test: logic-test logic-synth

signoff:
	@set -e; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; signoff run $$cfg; \
	  echo "== signoff/pending"; cat signoff/pending; \
	done

clean:
	rm -rf $(BUILD)
