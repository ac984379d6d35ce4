# Logic library for d_cosim, logic bench and flow, and the logic on kit cells for the power benches

LOGIC_SOURCES := rtl/donresi_cosim.v rtl/donresi_control.sv rtl/donresi_combine.sv
LOGIC_LIBRARY := build/logic/donresi_cosim.so

# vlnggen names the library after the first .v file and exits 0 even when
# Verilator fails, so the old library is removed first and checked after.
$(LOGIC_LIBRARY): $(LOGIC_SOURCES)
	mkdir -p build/logic
	rm -rf $@ build/logic/donresi_cosim_obj_dir
	cd build/logic && ngspice vlnggen -- -sv $(addprefix $(CURDIR)/,$(LOGIC_SOURCES))
	test -f $@

# Synthesised logic as the subcircuit donresi_logic, pins in the order of the d_cosim vectors.
# The netlist step fails when a cell is missing from [library] cells in signoff/donresi.toml,
# because signoff supplies only the cells listed there.
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_LIBERTY := $(HD_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_JSON := build/logic/donresi_control.json
LOGIC_NETLIST := build/logic/donresi_logic.spice
LOGIC_PORTS := clk rst_n pd cmp data[9:0] valid sample boost reset vcm_en preamp_en compare cbit[2:0] fbit[7:0]

$(LOGIC_NETLIST): logic/synth.tcl scripts/logic_netlist.py signoff/donresi.toml rtl/donresi_control.sv rtl/donresi_combine.sv
	mkdir -p build/logic
	rm -f $@ $(LOGIC_JSON)
	LOGIC_LIBERTY=$(LOGIC_LIBERTY) LOGIC_JSON=$(LOGIC_JSON) yosys -q -l build/logic/synth.log -c logic/synth.tcl
	$(PYTHON) scripts/logic_netlist.py $(LOGIC_JSON) $@ --top donresi_control --name donresi_logic \
	  --ports "$(LOGIC_PORTS)" --kit-spice $(HD_LIB)/spice/sky130_fd_sc_hd.spice --config signoff/donresi.toml

.PHONY: logic-library logic-netlist logic-bench logic-flow
logic-library: $(LOGIC_LIBRARY)

logic-netlist: $(LOGIC_NETLIST)

logic-bench:
	python3 tests/logic/test_logic_bench.py
	python3 scripts/logic_bench.py

logic-flow:
	python3 scripts/flow.py
