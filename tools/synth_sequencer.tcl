yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(SEQUENCER_OUT)

# READ
read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer
hierarchy -check -top sequencer

# GENERIC SYNTHESIS
synth -top sequencer -flatten

# MAP TO SKY130_FD_SC_HD
# The kit has no falling-edge flip-flop with a set alone, and dfflibmap would
# build s2 from a rising-edge one behind a clock inverter. Mapping it onto
# dfbbn with its reset held off keeps it a true falling-edge flip-flop.
dfflegalize -cell {$_DFFSR_NNN_} 01 {t:$_DFF_NN1_}
dfflibmap -prepare -liberty $liberty {t:$_DFF_*} {t:$_DFFE_*}
dfflibmap -map-only -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *__fa* -dont_use *__ha_*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
check -assert

# REPORT AND WRITE
tee -o $out/sequencer_stat.txt stat -liberty $liberty
write_json $out/sequencer.json
write_verilog -noattr $out/sequencer_cells.v
