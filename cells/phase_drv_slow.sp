.subckt phase_drv_slow in inb phi phib islow vdd vss

* PREDRIVERS
xmn1 inner_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong NMOS as in phase_drv
xmp1 inner_b in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak PMOS as in phase_drv
xmn2 inner inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmn1
xmp2 inner inb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmp1

* RAMP BIAS
* Every mirror device is the same W=1 L=4 unit, so the ramp currents track the 1 uA
* from the bias mirror without narrow-width error.
xmp3 islow islow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit, 0.5 uA of the 1 uA from the bias mirror
xmp4 islow islow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit, as xmp3
xmp8 bias_n islow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit copy, 0.5 uA into the NMOS diode
xmn3 bias_n bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS diode unit, long for matching

* PHI STAGE
xmp5 phi inner_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast turn-on edge into the ramp capacitor, matches xmn6
xmn4 phi inner_b sink vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gates the ramp current
xmn5 sink bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink, 0.5 uA ramp current
xc1 phi vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ 83 fF ramp capacitor, with the 15 fF wire to SW3 10 to 90 % in 0.5 to 1 us at 0.5 uA

* PHIB STAGE
xmn6 phib inner vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast turn-on edge, as strong as xmp5 for turn-on skew
xmp6 phib inner source vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gates the ramp current
xmp7 source islow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit source, 0.5 uA ramp current
xc2 phib vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ ramp capacitor, as xc1
.ends phase_drv_slow
