* KIT BUFFERS
* The sequencer's outputs reach phase_gen through kit buffers, each behind 50 ohm from its source.
rs1 s1_src s1 50
rs1n s1n_src s1n 50
rs2 s2_src s2 50
rs2n s2n_src s2n 50
rs3 s3_src s3 50
rs3n s3n_src s3n 50
rs4 s4_src s4 50
rs4n s4n_src s4n 50
xb1 s1 0 0 vddl vddl t1 sky130_fd_sc_hd__buf_2
xb1n s1n 0 0 vddl vddl t1n sky130_fd_sc_hd__buf_2
xb2 s2 0 0 vddl vddl t2 sky130_fd_sc_hd__buf_2
xb2n s2n 0 0 vddl vddl t2n sky130_fd_sc_hd__buf_2
xb3 s3 0 0 vddl vddl t3 sky130_fd_sc_hd__buf_2
xb3n s3n 0 0 vddl vddl t3n sky130_fd_sc_hd__buf_2
xb4 s4 0 0 vddl vddl t4 sky130_fd_sc_hd__buf_2
xb4n s4n 0 0 vddl vddl t4n sky130_fd_sc_hd__buf_2
xphase t1 t1n t2 t2n t3 t3n t4 t4n phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b islow vdd 0 phase_gen

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ibias 0 ibias_src 10u
ribias ibias_src 0 10meg
rbias ibias_src ibias 1k
xbias ibias nb pb ncas pcas islow vdd 0 bias_mirror
