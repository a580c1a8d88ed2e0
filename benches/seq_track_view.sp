* Tracking state held by tie cells: SW1 and SW2 on, SW3 off, no boost.
.subckt sequencer clk rst_n slot blank s1 s2 s3 s4 s1n s2n s3n s4n vddl vss
xtie1 vss vss vddl vddl s1 s1n sky130_fd_sc_hd__conb_1
xtie2 vss vss vddl vddl s2 s2n sky130_fd_sc_hd__conb_1
xtie3 vss vss vddl vddl s3n s3 sky130_fd_sc_hd__conb_1
xtie4 vss vss vddl vddl s4n s4 sky130_fd_sc_hd__conb_1
.ends
