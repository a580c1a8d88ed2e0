.subckt phase_drv in inb phi phib vdd vss

* PREDRIVERS
xmn1 inner_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong NMOS, so the late rising input is answered early
xmp1 inner_b in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak PMOS delays the early falling input, cancels the shifter skew
xmn2 inner inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmn1, so both paths match
xmp2 inner inb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp1

* CROSSING ALIGNMENT
* The predrivers are skewed toward their NMOS because the level shifter's rising output lags
* its falling one. Weak back-to-back inverters then pull the inner nodes to cross together.
xmn3 inner_b inner vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a fifth of the predriver NMOS
xmp3 inner_b inner vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, under half the predriver PMOS
xmn4 inner inner_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmn3
xmp4 inner inner_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmp3

* OUTPUT STAGES
xmn5 phi inner_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 70 fF of phi1 in well under 1 ns; phi2 edge under 0.5 ns
xmp5 phi inner_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the NMOS for equal edges
xmn6 phib inner vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 130 fF of phi1b, scaled from phi by the load
xmp6 phib inner vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twice the NMOS for equal edges
.ends phase_drv
