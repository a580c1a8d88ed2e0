.include phase_gen.sp

.subckt channel vin out clk rst_n slot blank ibias vdd vddl vss
xseq clk rst_n slot blank s1 s2 s3 s4 s1n s2n s3n s4n vddl vss sequencer

* SEQUENCER OUTPUT STAGE
xb1 s1 vss vss vddl vddl t1 sky130_fd_sc_hd__buf_2
xb1n s1n vss vss vddl vddl t1n sky130_fd_sc_hd__buf_2
xb2 s2 vss vss vddl vddl t2 sky130_fd_sc_hd__buf_2
xb2n s2n vss vss vddl vddl t2n sky130_fd_sc_hd__buf_2
xb3 s3 vss vss vddl vddl t3 sky130_fd_sc_hd__buf_2
xb3n s3n vss vss vddl vddl t3n sky130_fd_sc_hd__buf_2
xb4 s4 vss vss vddl vddl t4 sky130_fd_sc_hd__buf_2
xb4n s4n vss vss vddl vddl t4n sky130_fd_sc_hd__buf_2

* PHASES
xphase t1 t1n t2 t2n t3 t3n t4 t4n phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b islow vdd vss phase_gen

* AMPLIFIER AND SAMPLING NETWORK
xcore vin h out out phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b in1 in2 ip1 ip2 nb pb vdd vss acc_core
xout in1 in2 ip1 ip2 out nb pb ncas pcas vdd vss buf_output
xbias ibias nb pb ncas pcas islow vdd vss bias_mirror
.ends
