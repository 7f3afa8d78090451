# ============================================================================
# Makefile.inc    Output register synthesis and SPICE netlist
# ============================================================================

LOGIC_BUILD    := build/logic
LOGIC_SOURCE   := rtl/yelquant_register.sv
LOGIC_GATES    := $(LOGIC_BUILD)/yelquant_register.v
LOGIC_SPICE    := $(LOGIC_BUILD)/yelquant_register.spice
LOGIC_LIBERTY   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_KIT       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: logic logic-clean

logic: $(LOGIC_GATES) $(LOGIC_SPICE) $(LOGIC_BUILD)/yelquant_register.vvp

# ============================================================================
# Synthesis
# ============================================================================

$(LOGIC_GATES): $(LOGIC_SOURCE) logic/synth.tcl $(LOGIC_LIBERTY)
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) yosys -q -l $(LOGIC_BUILD)/synth.log -c logic/synth.tcl

# ============================================================================
# SPICE netlist
# ============================================================================

# The netlist holds no cell definitions: the sign-off configuration gives
# the kit's cells, extracted from their layouts.
$(LOGIC_SPICE): $(LOGIC_GATES) logic/to_spice.tcl $(LOGIC_KIT)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) yosys -q -l $(LOGIC_BUILD)/to_spice.log -c logic/to_spice.tcl

# ============================================================================
# Co-simulation
# ============================================================================

# The transistor benches run the gate netlist in Icarus through ngspice's
# d_cosim. The kit's cell models come first, so that the netlist, which has
# no time scale of its own, takes theirs; d_cosim needs one.
LOGIC_MODELS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

$(LOGIC_BUILD)/%.vvp: $(LOGIC_BUILD)/%.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -s $* -o $@ \
	  $(LOGIC_MODELS)/primitives.v $(LOGIC_MODELS)/sky130_fd_sc_hd.v $<

logic-clean:
	rm -f $(LOGIC_GATES) $(LOGIC_SPICE) $(LOGIC_BUILD)/synth.log $(LOGIC_BUILD)/to_spice.log
	rm -f $(LOGIC_BUILD)/*.vvp
