# Donresi logic onto sky130_fd_sc_hd for the transistor-level benches
yosys -import

set liberty $::env(LOGIC_LIBERTY)
set output $::env(LOGIC_JSON)
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}

read_liberty -lib $liberty
read_slang --top donresi_control rtl/donresi_control.sv rtl/donresi_combine.sv
hierarchy -check -top donresi_control
synth -top donresi_control -flatten

# The flow leaves out the multi-supply and probe cells, and so do we
dfflibmap -prepare -liberty $liberty {*}$dont_use
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

# reset and vcm_en come from one flip-flop, and a SPICE port can't alias another
insbuf -buf sky130_fd_sc_hd__buf_2 A X

check -assert
stat -liberty $liberty
write_json $output
