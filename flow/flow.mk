# Control logic: Icarus bench, OpenROAD flow and the SPICE netlist of the routed logic

FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/ccia_ctrl/base
FLOW_DONE := $(FLOW_WORK)/flow.done
CTRL_SPICE := build/ctrl/ccia_ctrl.spice

.PHONY: flow ctrl-netlist logic

logic:
	$(PYTHON) -m pocketbridgeamp.logic --dir build/logic/run

# ORFS follows the RTL and the SDC but not its configuration or our hook scripts, so a change
# to any of them starts it again from synthesis. It runs in build/flow with the project's make
# variables cleared, because names such as CORNER mean something else to it.
$(FLOW_DONE): rtl/ccia_ctrl.sv $(filter-out %~,$(wildcard flow/*))
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	rm -rf $(FLOW_WORK)/logs $(FLOW_WORK)/objects $(FLOW_WORK)/reports $(FLOW_WORK)/results $@
	mkdir -p $(FLOW_WORK)
	env -u MAKEFLAGS -u MFLAGS -u MAKEOVERRIDES -u MAKELEVEL make -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) finish
	touch $@

flow: $(FLOW_DONE)

$(CTRL_SPICE): $(FLOW_DONE) pocketbridgeamp/flow.py
	$(PYTHON) -m pocketbridgeamp.flow netlist --verilog $(FLOW_RESULTS)/6_final.v --out $@

ctrl-netlist: $(CTRL_SPICE)
