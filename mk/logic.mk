# Logic: d_cosim library, standard-cell netlist and Icarus benches (run from the repo root)

LOGIC_RTL := rtl/clock_gate.sv rtl/sar_cal.sv rtl/phase_seq.sv rtl/lortherm_logic.sv
LOGIC_TOP := lortherm_logic
LOGIC_BUILD := build/logic
LOGIC_COSIM_DIR := $(LOGIC_BUILD)/cosim
LOGIC_COSIM_LIB := $(LOGIC_BUILD)/$(LOGIC_TOP).so
LOGIC_GATES := $(LOGIC_BUILD)/$(LOGIC_TOP)_gates
LOGIC_GATES_SPICE := $(LOGIC_BUILD)/$(LOGIC_TOP)_gates.spice
LOGIC_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIBERTY := $(LOGIC_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_CELL_SPICE := $(LOGIC_STDCELL)/spice/sg13g2_stdcell.spice
LOGIC_PYTHON ?= python3

# d_cosim expects these port orders in top/logic_cosim.spice
LOGIC_COSIM_INPUTS := clk rst_n cmp
LOGIC_COSIM_OUTPUTS := done p pre trim

.PHONY: cosim gates logic-test logic-test-gates flow

cosim: $(LOGIC_COSIM_LIB)

gates: $(LOGIC_GATES_SPICE)

# the stand-in comparator bench on the RTL, then the benches around the real-number model
logic-test: $(LOGIC_BUILD)/tb_lortherm_logic.vvp
	vvp -n $<
	$(LOGIC_PYTHON) -m benches.logic

logic-test-gates: $(LOGIC_BUILD)/tb_lortherm_logic_gates.vvp
	vvp -n $<

# stock ORFS flow and derated slack (flow/), in build/flow
flow:
	$(LOGIC_PYTHON) -m benches.flow

# vlnggen names its output after the first argument ending in .v, so the top file is
# linked in under that extension. It exits 0 on failure, hence the checks on its output.
$(LOGIC_COSIM_LIB): $(LOGIC_RTL) mk/logic.mk
	rm -rf $(LOGIC_COSIM_DIR)
	mkdir -p $(LOGIC_COSIM_DIR)
	ln -s $(abspath rtl/$(LOGIC_TOP).sv) $(LOGIC_COSIM_DIR)/$(LOGIC_TOP).v
	cd $(LOGIC_COSIM_DIR) && ngspice vlnggen -- -j 2 --top-module $(LOGIC_TOP) \
		$(abspath $(filter-out rtl/$(LOGIC_TOP).sv,$(LOGIC_RTL))) $(LOGIC_TOP).v > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $(LOGIC_COSIM_DIR)/$(LOGIC_TOP).so || { cat $(LOGIC_COSIM_DIR)/vlnggen.log; exit 1; }
	@for kind in inputs:"$(LOGIC_COSIM_INPUTS)" outputs:"$(LOGIC_COSIM_OUTPUTS)"; do \
		found=$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' \
			$(LOGIC_COSIM_DIR)/$(LOGIC_TOP)_obj_dir/$${kind%%:*}.h | xargs); \
		if [ "$$found" != "$${kind#*:}" ]; then \
			echo "d_cosim $${kind%%:*} are now ($$found), not ($${kind#*:}): fix top/logic_cosim.spice"; \
			exit 1; \
		fi; \
	done
	cp $(LOGIC_COSIM_DIR)/$(LOGIC_TOP).so $@

# Yosys also writes $(LOGIC_GATES).v and the cell statistics in $(LOGIC_GATES).stat
$(LOGIC_GATES).json: $(LOGIC_RTL) synth/logic.tcl mk/logic.mk
	mkdir -p $(LOGIC_BUILD)
	LOGIC_LIBERTY=$(LOGIC_LIBERTY) LOGIC_RTL="$(LOGIC_RTL)" LOGIC_TOP=$(LOGIC_TOP) \
		LOGIC_GATES=$(LOGIC_GATES) yosys -q -l $(LOGIC_BUILD)/yosys.log -c synth/logic.tcl

$(LOGIC_GATES_SPICE): $(LOGIC_GATES).json synth/gates_to_spice.py
	$(LOGIC_PYTHON) synth/gates_to_spice.py --cells $(LOGIC_CELL_SPICE) \
		--top $(LOGIC_TOP) --name $(LOGIC_TOP)_gates $< -o $@

$(LOGIC_BUILD)/tb_lortherm_logic.vvp: $(LOGIC_RTL) benches/logic_stand_in_tb.sv
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wimplicit -Wportbind -Wselect-range -o $@ $^

# Icarus cannot parse the specify blocks of the kit's cell models, so the gate-level run
# uses a copy without them. The $$setuphold delayed signals are only driven inside those
# blocks, so the cells read their pins directly instead.
$(LOGIC_BUILD)/sg13g2_stdcell_functional.v: $(LOGIC_STDCELL)/verilog/sg13g2_stdcell.v
	mkdir -p $(LOGIC_BUILD)
	sed -e '/^\s*specify/,/endspecify/d' -e 's/delayed_//g' $< > $@

$(LOGIC_BUILD)/tb_lortherm_logic_gates.vvp: $(LOGIC_GATES).json $(LOGIC_BUILD)/sg13g2_stdcell_functional.v \
		benches/logic_stand_in_tb.sv
	iverilog -g2012 -Wportbind -Wselect-range -o $@ $(LOGIC_GATES).v \
		$(LOGIC_BUILD)/sg13g2_stdcell_functional.v $(LOGIC_STDCELL)/verilog/sg13g2_udp.v \
		benches/logic_stand_in_tb.sv
