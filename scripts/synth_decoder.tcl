# Decoder synthesis to sky130_fd_sc_hd at the typical corner
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [lindex $argv 0]

read_liberty -lib $liberty
read_slang rtl/decoder.sv
hierarchy -check -top decoder
synth -top decoder -flatten
dfflibmap -liberty $liberty
# low-power isolation cells are no logic of ours
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
stat -liberty $liberty
check -assert
write_json $out/decoder.json
write_verilog -noattr $out/decoder.v
