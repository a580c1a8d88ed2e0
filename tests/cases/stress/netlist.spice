* tiny, extracted by Magic
.subckt tiny vin vout g c vdd vss
X0 vin g vout vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.84 pd=4.84 as=0.94 ps=4.94 w=2 l=0.5
X1 vdd g vout vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.26 pd=6.84 as=5.04 ps=9.36 w=3 l=0.5
X2 vin vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 vout c vin vss sky130_fd_pr__nfet_g5v0d10v5 ad=0 pd=0 as=0 ps=0 w=2 l=2
X4 vout g vin vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.84 pd=4.84 as=0 ps=0 w=2 l=0.5
Cw0 vin vout 1.5e-15
.ends tiny
