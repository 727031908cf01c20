# rtl/Makefile.inc: the loop's logic (sequencer, band search, TA trim, phase detector, PI
# filter, lock detection, watchdogs, registers), to be included by the project's Makefile.
# Everything runs in the logic's run folder, build/logic/.
#
#   make logic-vvp     build/logic/logic_cosim.vvp, the d_cosim model (Icarus)
#   make logic-test    the Icarus benches: tb_logic, tb_seq, tb_watchdog, tb_reset, tb_cosim
#   make logic-smoke   the ngspice smoke deck through d_cosim and kit buffers (typical corner)
#   make logic-synth   Yosys (read_slang): generic synthesis; fails on an `initial` block or
#                      an initial value (not synthesisable on sg13g2_stdcell) and on a latch;
#                      prints the cell count
#
# The d_cosim model takes FCW on its input vector, from the top's FCW pins, and the rest of
# the static configuration as parameters at build time (its vectors cannot carry more than 32
# bits each); LOGIC_COSIM_PARAMS sets them, e.g.
#   make logic-vvp LOGIC_COSIM_PARAMS="KP=9 DAC=600"
# Changing them needs the .vvp rebuilt (make -B logic-vvp).

LOGIC_BUILD        ?= build/logic
IVERILOG           ?= iverilog
VVP                ?= vvp
YOSYS              ?= yosys
PYTHON             ?= python3
LOGIC_COSIM_PARAMS ?= KP=9 KI=4 BAND=16 TRIM=16 DAC=512 F0=3 FORCE_BAND=1 \
                      SKIP_SEARCH=1 FORCE_TRIM=1 FORCE_DAC=1

LOGIC_RTL   := rtl/skaqpll_logic.sv rtl/skaqpll_watchdog.sv rtl/skaqpll_gain_est.sv
LOGIC_COSIM := rtl/logic_cosim.sv
LOGIC_TBS   := tb_logic tb_seq tb_watchdog tb_reset tb_cosim

.PHONY: logic-vvp logic-test logic-smoke logic-synth $(addprefix logic-,$(LOGIC_TBS))

$(LOGIC_BUILD):
	mkdir -p $@

$(LOGIC_BUILD)/logic_cosim.vvp: $(LOGIC_COSIM) $(LOGIC_RTL) | $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s logic_cosim $(addprefix -Plogic_cosim.,$(LOGIC_COSIM_PARAMS)) \
	  -o $@ $(LOGIC_COSIM) $(LOGIC_RTL)

logic-vvp: $(LOGIC_BUILD)/logic_cosim.vvp

# Each bench prints "N passed, M failed" and exits non-zero on a failure.
# (tests/rtl/tb_dump.sv, the trace for model/controller.py, is built by tests/test_controller.py.)
$(LOGIC_BUILD)/tb_logic.vvp $(LOGIC_BUILD)/tb_seq.vvp $(LOGIC_BUILD)/tb_watchdog.vvp \
$(LOGIC_BUILD)/tb_reset.vvp: \
$(LOGIC_BUILD)/%.vvp: tests/rtl/%.sv $(LOGIC_RTL) tests/rtl/plant.svh | $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -Itests/rtl -s $* -o $@ $(LOGIC_RTL) $<

$(LOGIC_BUILD)/tb_cosim.vvp: tests/rtl/tb_cosim.sv $(LOGIC_COSIM) $(LOGIC_RTL) | $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_cosim -o $@ $(LOGIC_COSIM) $(LOGIC_RTL) $<

$(addprefix logic-,$(LOGIC_TBS)): logic-%: $(LOGIC_BUILD)/%.vvp
	$(VVP) -n $<

logic-test: $(addprefix logic-,$(LOGIC_TBS))

logic-smoke: $(LOGIC_BUILD)/logic_cosim.vvp
	$(PYTHON) tests/cosim/smoke.py

# Generic synthesis; fails on an `initial` block in the sources (comments aside), on an initial
# value that reaches the netlist (an init attribute), on any latch, or on a problem that
# `check` finds.
logic-synth: $(LOGIC_RTL) | $(LOGIC_BUILD)
	@if sed 's://.*$$::' $(LOGIC_RTL) | grep -nw initial; then \
	  echo "logic-synth: an initial block in the logic is not synthesisable"; exit 1; fi
	$(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -p "read_slang $(LOGIC_RTL); \
	  synth -top skaqpll_logic; check -assert; select -assert-none a:init; \
	  select -assert-none t:\$$dlatch t:\$$adlatch t:\$$_DLATCH*; tee -o $(LOGIC_BUILD)/synth_stat.txt stat"
	@grep -E "^ +[0-9]+ +cells$$" $(LOGIC_BUILD)/synth_stat.txt | awk '{print "logic_cells = " $$1}'
