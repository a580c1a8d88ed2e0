* Buffer input stage with the h-side source and sink gates held at fixed voltages (ff_hot pb and nb), to tell the bias-line kick from the rest of the history
.subckt buf_input h fb in1 in2 ip1 ip2 nb pb phi4 phi4b vdd vss

* N FOLLOWERS
xmnfh dnh h snh vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 60 um2 for 8.2 mV um matching, wide for low Vgs step under boost
xmnff dnf fb snf vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matched to xmnfh
xmnsh snh nbh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13.4 l=4.5 ad=3.886 as=3.886 pd=27.38 ps=27.38 $ 5 uA sink, 60 um2 at 0.2 V overdrive
xmnsf snf nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13.4 l=4.5 ad=3.886 as=3.886 pd=27.38 ps=27.38 $ matched to xmnsh

* P FOLLOWERS
xmpfh dph h sph sph sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 120 um2 for 12 mV um matching, own n-well on its source
xmpff dpf fb spf spf sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ matched to xmpfh
xmpsh sph pbh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=33.75 l=9 ad=9.787 as=9.787 pd=68.08 ps=68.08 $ 5 uA source, 300 um2 at 0.35 V overdrive
xmpsf spf pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=33.75 l=9 ad=9.787 as=9.787 pd=68.08 ps=68.08 $ matched to xmpsh

* N PAIR
xmnph in1 sph tn vss sky130_fd_pr__nfet_g5v0d10v5 w=7.75 l=7.75 ad=2.248 as=2.248 pd=16.08 ps=16.08 $ 60 um2, 0.3 V overdrive sets slew against crossover, gm matched to the P path
xmnpf in2 spf tn vss sky130_fd_pr__nfet_g5v0d10v5 w=7.75 l=7.75 ad=2.248 as=2.248 pd=16.08 ps=16.08 $ matched to xmnph
xmnt tn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16.2 l=4.5 ad=4.698 as=4.698 pd=32.98 ps=32.98 $ 6 uA tail

* P PAIR
xmpph ip1 snh tp vdd sky130_fd_pr__pfet_g5v0d10v5 w=22 l=5.5 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ 121 um2 for 12 mV um matching, bulk on vdd
xmppf ip2 snf tp vdd sky130_fd_pr__pfet_g5v0d10v5 w=22 l=5.5 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ matched to xmpph
xmpt tp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40.5 l=9 ad=11.74 as=11.74 pd=81.58 ps=81.58 $ 6 uA tail

* FOLLOWER BOOST
* The boost devices are short and driven from the full phi4 swing, so that little
* channel charge is left on the follower sources when the boost ends.
xmnb snh phi4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 100 uA sink while phi4 is high
xmpb sph phi4b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 100 uA source while phi4b is low

* GM CONTROL
* Each live fb-side follower takes part of the other path's tail, so both pairs
* run at half current at mid-scale and one pair at full current near a rail.
* The h-side diodes only match the followers' drain voltages.
xmpdh dnh dnh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches drain of xmnfh to xmnff
xmpdf dnf dnf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ senses the N follower current
xmpgn tn dnf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the diode, takes 3 uA of the N tail while the N followers live
xmndh dph dph vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches drain of xmpfh to xmpff
xmndf dpf dpf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ senses the P follower current
xmngp tp dpf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half the diode, takes 3 uA of the P tail while the P followers live

* DIODE KEEP-ALIVE
* A follower cut off near a rail leaves its drain diode with a decaying current, and the
* drain then drifts by tenths of a volt over the copy and couples through Cgd onto the
* floating h. A steady 1 uA holds each diode near its live voltage. The fb side gets the same,
* so that the drains stay matched, and the mirrors above are halved for the extra 1 uA.
xmpkh dph pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.75 l=9 ad=1.957 as=1.957 pd=14.08 ps=14.08 $ 1 uA, a fifth of xmpsh
xmpkf dpf pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.75 l=9 ad=1.957 as=1.957 pd=14.08 ps=14.08 $ matched to xmpkh
xmnkh dnh nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.68 l=4.5 ad=0.7772 as=0.7772 pd=5.94 ps=5.94 $ 1 uA, a fifth of xmnsh
xmnkf dnf nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.68 l=4.5 ad=0.7772 as=0.7772 pd=5.94 ps=5.94 $ matched to xmnkh
vpbh vdd pbh 1.1816
vnbh nbh vss 0.89616
.ends buf_input
