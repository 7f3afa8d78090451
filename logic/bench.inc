# ============================================================================
# bench.inc    Logic top synthesis check and logic bench
# ============================================================================

LOGIC_TOP_SOURCES := rtl/yelquant_register.sv rtl/yelquant_calibration.sv rtl/yelquant_logic.sv
LOGIC_TOP_GATES   := $(LOGIC_BUILD)/yelquant_logic.v
LOGIC_TOP_SPICE   := $(LOGIC_BUILD)/yelquant_logic.spice
LOGIC_CASES       := tests/cases/logic_spread.par tests/cases/logic_extremes.par tests/cases/logic_slow.par

.PHONY: logic-top logic-cases logic-bench

logic-top: $(LOGIC_TOP_GATES) $(LOGIC_TOP_SPICE) $(LOGIC_BUILD)/yelquant_logic.vvp

logic-cases: $(LOGIC_CASES)

# ============================================================================
# Synthesis check
# ============================================================================

# The sign-off benches simulate only the register's own netlist. The whole
# logic's netlist serves the logic bench, and its Icarus build the calibrated
# power-up run.
$(LOGIC_TOP_GATES): $(LOGIC_TOP_SOURCES) logic/synth.tcl $(LOGIC_LIBERTY)
	mkdir -p $(LOGIC_BUILD)
	LOGIC_TOP=yelquant_logic LOGIC_SOURCES="$(LOGIC_TOP_SOURCES)" TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) \
	  yosys -q -l $(LOGIC_BUILD)/synth_logic.log -c logic/synth.tcl

$(LOGIC_TOP_SPICE): $(LOGIC_TOP_GATES) logic/to_spice.tcl $(LOGIC_KIT)
	LOGIC_TOP=yelquant_logic TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) \
	  yosys -q -l $(LOGIC_BUILD)/to_spice_logic.log -c logic/to_spice.tcl

# ============================================================================
# Bench
# ============================================================================

$(LOGIC_CASES) &: tests/cases/logic_cases.py
	$(PYTHON) tests/cases/logic_cases.py

logic-bench: $(LOGIC_CASES) $(LOGIC_TOP_GATES)
	$(PYTHON) -m yelquant.logic
