.subckt sample_net vin a h out phi1 phi1b phi2 phi2b phi3 phi3b vdd vss

* SW1, input to C1, as two tees
* Each polarity has its own tee node, tied to the rail that keeps both of its halves off with a
* reverse gate drive while SW1 is off: the NMOS tee to vdd and the PMOS tee to vss. The video
* line, which carries other pixels through the hold, then reaches a only through the wiring. A
* tee held at the other rail would leave the inner device at Vgs = 0, and its leakage at 85 C
* would take the held level by millivolts over a line. Step 4 overwrites the inner devices'
* charge, so both halves can be large.
xsw1vn vin phi1 tee_n vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ video half, large for the 2.9 ns tracking budget
xsw1an tee_n phi1 a vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ C1 half, equal to the video half
xsw1vp vin phi1b tee_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ twice the n width for mid-scale conductance
xsw1ap tee_p phi1b a vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ C1 half, equal to the video half
xsw1gn tee_p phi1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 4 kohm; weak so the edge overlap draws little from the video line
xsw1gp tee_n phi1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 4 kohm, as xsw1gn

* SW2, C1 to the hold node
xsw2n a phi2 h vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries mid-scale conductance, pedestal under 12 mV at 0.5 V
xsw2p a phi2b h vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tracks 4.25 V within the 28 ns; pedestal still under 12 mV

* SW3, C1 to the buffer output
xsw3n a phi3 out vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimal, its charge is not compensated
xsw3p a phi3b out vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimal, its charge is not compensated

* C2, ten 10 x 10 um units
xc2_0 h vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF unit, 2.06 pF in all for kT/C and tracking
xc2_1 h vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_2 h vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_3 h vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_4 h vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_5 h vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_6 h vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_7 h vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_8 h vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_9 h vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* C1, ten units plus the buffer's input capacitance at 2.375 V
xc1_0 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches C2 unit for unit
xc1_1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_2 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_3 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_4 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_5 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_6 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_7 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_8 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1_9 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2_trim h vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ trim, about 7 fF on h to match the switches' wiring and junctions that a carries beyond Cin
.ends
