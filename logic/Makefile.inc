# Logic library for d_cosim, logic bench and flow

LOGIC_SOURCES := rtl/donresi_cosim.v rtl/donresi_control.sv rtl/donresi_combine.sv
LOGIC_LIBRARY := build/logic/donresi_cosim.so

# vlnggen names the library after the first .v file and exits 0 even when
# Verilator fails, so the old library is removed first and checked after.
$(LOGIC_LIBRARY): $(LOGIC_SOURCES)
	mkdir -p build/logic
	rm -rf $@ build/logic/donresi_cosim_obj_dir
	cd build/logic && ngspice vlnggen -- -sv $(addprefix $(CURDIR)/,$(LOGIC_SOURCES))
	test -f $@

.PHONY: logic-library logic-bench logic-flow
logic-library: $(LOGIC_LIBRARY)

logic-bench:
	python3 tests/logic/test_logic_bench.py
	python3 scripts/logic_bench.py

logic-flow:
	python3 scripts/flow.py
