* Study: hold-node shift from h-side input followers still slewing when SW2 opens
* Ideal bias currents and an ideal switch stand in for the channel here. This deck studies one
* mechanism and is not a channel bench.
.param boost=1 v0=0.5 v1=4.25
vdd vdd 0 {vdd}
vin vs 0 pwl(0 {v0} 5n {v0} 7n {v1})
rs vs a 500
vc ctl 0 pwl(0 1 34n 1 35n 0)
s1 a h ctl 0 opening
.model opening sw(vt=0.5 ron=1 roff=1e12)
ch h 0 2p

* BIAS WITH BOOST
ibp bp 0 pwl(0 5u 6n 5u 6.5n {5u*boost} 20n {5u*boost} 21n 5u)
ibn vdd bn pwl(0 5u 6n 5u 6.5n {5u*boost} 20n {5u*boost} 21n 5u)
xbp bp bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp sp bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbn bn bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn sn bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* FOLLOWERS
xpf 0 h sp sp sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58
cps sp 0 0.15p
xnf vdd h sn 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
cns sn 0 0.3p

.tran 0.1n 3u
.control
set num_threads=1
run
meas tran h_open find v(h) at=34n
meas tran h_final find v(h) at=2.9u
let shift_mv = (h_final - h_open)*1000
print shift_mv
.endc
.end
