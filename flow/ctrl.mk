# flow/ctrl.mk: the control logic ctrl (rtl/ruspeak_ctrl.sv).
# Included by the top Makefile; paths are relative to the repository root.
#   make cells/ctrl.spice   synthesise onto the kit's standard cells (Yosys + abc, typical Liberty)
#                           and write the SPICE subcircuit `ctrl` that instances them
#   make ctrl-bench         Icarus bench on the RTL and on the gate netlist (tb/run_ctrl.sh)
#   make ctrl-flow          the kit's stock OpenROAD flow (flow/ctrl_flow.sh): violations and slack at
#                           slow and fast, 5 % derate; work folder a mktemp -d, or CTRL_FLOW_WORK=DIR

CTRL_PDK_ROOT ?= $(if $(PDK_ROOT),$(PDK_ROOT),/opt/pdk)
CTRL_KIT      := $(CTRL_PDK_ROOT)/ihp-sg13g2
CTRL_CELLS_SP := $(CTRL_KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CTRL_BUILD    := build/ctrl
CTRL_PORTS    := pd trim0 trim1 trim2 en th0 th1 th2 vdd vss

cells/ctrl.spice: rtl/ruspeak_ctrl.sv flow/synth_ctrl.tcl flow/gates2spice.py
	@mkdir -p $(CTRL_BUILD) cells
	CTRL_RTL=rtl CTRL_OUT=$(CTRL_BUILD)/ruspeak_ctrl_gates PDK_ROOT=$(CTRL_PDK_ROOT) \
	  yosys -q -l $(CTRL_BUILD)/yosys.log -c flow/synth_ctrl.tcl
	python3 flow/gates2spice.py $(CTRL_BUILD)/ruspeak_ctrl_gates.json $(CTRL_CELLS_SP) $@.tmp \
	  --ports "$(CTRL_PORTS)" \
	  --source "make cells/ctrl.spice (yosys -c flow/synth_ctrl.tcl; python3 flow/gates2spice.py)"
	mv $@.tmp $@

.PHONY: ctrl-bench
ctrl-bench:
	bash tb/run_ctrl.sh

.PHONY: ctrl-flow
ctrl-flow:
	$(if $(CTRL_FLOW_WORK),SIGNOFF_DIR=$(CTRL_FLOW_WORK)) bash flow/ctrl_flow.sh
