# Donresi build, tests and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

CELLS := sample_gate coarse_switch fine_switch reset_switch cap_array preamp strongarm bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist logic layout model figures test check run signoff pending ron-sweep leakage crossings offset-corners offset-blocks sampling-error residue-nominal clean

all: netlist logic layout model

# leaf cells
netlist: $(NETLISTS)

xschem/cap_array.sch: xschem/gen_cap_array.py
	$(PYTHON) $<

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

# drawn capacitor array
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/cap_array.gds

build/layout/cap_array.gds: layout/cap_array.tcl
	@mkdir -p build/layout
	@rm -f $@
	CAP_ARRAY_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/cap_array.log 2>&1
	@test -s $@ || { tail -20 build/layout/cap_array.log; exit 1; }
	@grep "cap_array:" build/layout/cap_array.log

figures: doc/figures/cap_array.png

doc/figures/cap_array.png: build/layout/cap_array.gds scripts/plot_layout.py
	$(PYTHON) scripts/plot_layout.py $< $@

include logic/Makefile.inc

logic: $(LOGIC_LIBRARY) $(LOGIC_NETLIST)

# real-number model and its testbench, for the model and convert benches
MODEL_SOURCES := model/donresi_model_tb.sv model/donresi_model.sv rtl/donresi_control.sv rtl/donresi_combine.sv
MODEL_BINARY := build/model/Vdonresi_model_tb

model: $(MODEL_BINARY)

$(MODEL_BINARY): $(MODEL_SOURCES)
	rm -rf build/model
	verilator --binary --timing -sv --top-module donresi_model_tb -Mdir build/model --build-jobs 2 $(MODEL_SOURCES) > build/model.log 2>&1 || { tail -20 build/model.log; exit 1; }
	test -x $@

test:
	$(PYTHON) -m pytest -q tests

# one transient at the typical corner
run: all
	signoff sim signoff/donresi.toml convert --corner tt

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: all test signoff pending

# input path on-resistance at ss_cold, both temperature ends
ron-sweep: all
	@mkdir -p doc/runs
	{ echo "# Written by make ron-sweep: input path on-resistance, input switches as schematics, ss_cold at -40 and 125 C"; \
	  signoff sim signoff/donresi.toml input_ron --corner ss_cold --at temp=-40,125; } > doc/runs/input_ron_ss_cold.txt
	cat doc/runs/input_ron_ss_cold.txt

# top-plate drift over cycles 5 to 16, search held still, fast and hot
leakage: all
	@mkdir -p doc/runs
	{ echo "# Written by make leakage: top-plate drift with the search held still, extracted array, switches and comparator as schematics, ff_hot (125 C)"; \
	  signoff sim signoff/donresi.toml leakage --corner ff_hot; } > doc/runs/leakage_ff_hot.txt
	cat doc/runs/leakage_ff_hot.txt

# each block's shortest bench and the whole converter at the crossings of the ranges
CROSSINGS := ff_hot_low_supply,ss_cold_fast_passives,ff_hot_slow_passives
crossings: all
	@mkdir -p doc/runs
	{ echo "# Written by make crossings: extracted array, other cells as schematics, corners $(CROSSINGS)"; \
	  signoff sim tests/cases/crossings.toml comparator settling powerdown convert overrange --corner $(CROSSINGS) -j 4; } > doc/runs/crossings.txt
	cat doc/runs/crossings.txt

# whole-conversion offset, 20 mismatch samples a corner, with each sample's code and the statistics;
# a corner over the row's limit is still recorded, and a sample without its offset stops the record
# (each corner's sample folders go first, so no earlier run's offset is read)
OFFSET_CORNERS := tt ss_cold ff_hot
OFFSET_RUNS := build/signoff/donresi.sim.offset/spec/offset
OFFSET_JOBS ?= 2
offset-corners: all
	@mkdir -p doc/runs
	echo "# Written by make offset-corners: offset bench, comparator and switches as schematics, extracted array (parasitics c), 20 mismatch samples at $(OFFSET_CORNERS)" > build/offset_corners.txt
	for corner in $(OFFSET_CORNERS); do \
	  rm -rf $(OFFSET_RUNS)/$${corner}_sample_*; \
	  /usr/bin/time -f "$$corner CPU time: %U s user, %S s system, %e s wall" -a -o build/offset_corners.txt \
	    signoff sim signoff/donresi.toml offset --corner $$corner --samples 20 -j $(OFFSET_JOBS) >> build/offset_corners.txt || true; \
	  grep -H "^offset_mv" $(OFFSET_RUNS)/$${corner}_sample_*/post.log | sed 's|.*/\([a-z_]*sample_[0-9]*\)/post.log:| \1: |' \
	    > build/offset_$$corner.txt || exit 1; \
	  test "$$(wc -l < build/offset_$$corner.txt)" -eq 20 || { echo "offset-corners: $$corner lacks a sample's offset"; exit 1; }; \
	  awk -v corner=$$corner '{ sum += $$NF; square += $$NF * $$NF; count++ } END { mean = sum / count; \
	    sigma = sqrt((square - count * mean * mean) / (count - 1)); \
	    printf "%s offset_mv over %d samples: mean %.3f, sigma %.3f, |mean| + 3 sigma %.3f\n", \
	      corner, count, mean, sigma, (mean < 0 ? -mean : mean) + 3 * sigma }' \
	    build/offset_$$corner.txt >> build/offset_corners.txt || exit 1; \
	done
	cat build/offset_tt.txt build/offset_ss_cold.txt build/offset_ff_hot.txt >> build/offset_corners.txt
	mv build/offset_corners.txt doc/runs/offset_corners.txt
	cat doc/runs/offset_corners.txt

# offset of each block alone: comparator, its preamp and its latch at vtop, and the reset step, then
# the nominal attenuation to vtop and preamp gain
OFFSET_BLOCKS := comparator_offset preamp_offset latch_offset injection
OFFSET_BLOCK_CORNERS := tt,ss_cold,ff_hot
offset-blocks: all
	@mkdir -p doc/runs
	{ echo "# Written by make offset-blocks: block benches, comparator as schematic loaded by the extracted array (parasitics c), 20 mismatch samples at $(OFFSET_BLOCK_CORNERS), offsets in mV at vtop, then attenuation and preamp gain with nominal devices"; \
	  signoff sim signoff/donresi.toml $(OFFSET_BLOCKS) --corner $(OFFSET_BLOCK_CORNERS) --samples 20 -j $(OFFSET_JOBS) && \
	  signoff sim signoff/donresi.toml attenuation --corner $(OFFSET_BLOCK_CORNERS) --samples 0 -j $(OFFSET_JOBS); } > doc/runs/offset_blocks.txt
	cat doc/runs/offset_blocks.txt

# sampling error of the input path over a near-Nyquist sine's phase, then its fit per corner
SAMPLING_PHASES := 0,30,60,90,120,150,180,210,240,270,300,330
sampling-error: all
	@mkdir -p doc/runs
	echo "# Written by make sampling-error: sampling error bench, extracted array (parasitics c), other cells as schematics, tt ss_cold ff_hot, phases $(SAMPLING_PHASES) degrees" > build/sampling_error.txt
	/usr/bin/time -f "CPU time: %U s user, %S s system, %e s wall" -a -o build/sampling_error.txt \
	  signoff sim signoff/donresi.toml sampling_error --corner tt,ss_cold,ff_hot --at phase=$(SAMPLING_PHASES) -j 2 \
	  >> build/sampling_error.txt
	$(PYTHON) -m donresi.sampling build/sampling_error.txt --coefficients model/sampling_error.txt >> build/sampling_error.txt
	mv build/sampling_error.txt doc/runs/sampling_error.txt
	cat doc/runs/sampling_error.txt

# the convert bench's residue comparison with a model that has no parameters, which must fail it
RESIDUE_RUN := build/signoff/donresi.sim.convert/spec/convert/tt
residue-nominal: all
	@mkdir -p doc/runs
	signoff sim signoff/donresi.toml convert --corner tt > build/residue_nominal.txt
	{ echo "# Written by make residue-nominal: convert bench at tt, extracted array, its model with this corner's block runs, then the same transistor residues against the model with no parameters"; \
	  cat build/residue_nominal.txt; \
	  echo "# model with no parameters (python3 -m donresi.residues), differences in mV before each fine decision"; \
	  $(PYTHON) -m donresi.residues $(RESIDUE_RUN); } > doc/runs/residue_nominal_model.txt
	cat doc/runs/residue_nominal_model.txt

clean:
	rm -rf build
