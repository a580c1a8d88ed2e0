* Two devices, a capacitor and a wire load
.subckt pair_cell a b out vdd vss

* DEVICES
xmn out a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input
xmp out b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cout out vss 12f $ estimated wire load
.ends pair_cell
