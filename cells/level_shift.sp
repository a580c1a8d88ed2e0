.subckt level_shift in inb out outb vdd vss

* PULL-DOWNS
xmn1 outb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ratio 2 or more over the pull-up at ss, -40 C, 1.6 V gate drive
xmn2 out inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xmn1

* CROSS-COUPLED PULL-UPS
xmp1 outb out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, long, so the pull-down wins at 5.25 V
xmp2 out outb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmp1
.ends level_shift
