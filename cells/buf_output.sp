* Rail-to-rail buffer output: folded-cascode summing, class-AB control and output stage
.subckt buf_output in1 in2 ip1 ip2 out nb pb ncas pcas vdd vss

* TOP SOURCES AND CASCODES
xmpta in2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=105 l=20 ad=30.45 as=30.45 pd=210.58 ps=210.58 $ 7 uA, at the models' longest L so its current mismatch stays under the pairs' own
xmptb in1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=105 l=20 ad=30.45 as=30.45 pd=210.58 ps=210.58 $ matched to xmpta
xmpca ga pcas in2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, low Vsg
xmpcb gp pcas in1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, low Vsg

* FLOATING CLASS-AB CONTROL
* gb is the mirror's gate, so xmnba's Vgs at the fold current sets it, 0.03 to 0.16 V above gn.
* An NMOS replica of xmnab from ga to gb would sit that far into cut-off, so there is none, and
* xmpfa alone carries the mirror branch and holds ga a Vsg above gb.
xmpfa gb ab_p ga vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ sized as xmpab
xmpab gn ab_p gp vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ class-AB control, wide so the quiescent current holds as the fold current moves
xmnab gp ab_n gn vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ class-AB control, wide so the quiescent current holds as the fold current moves

* BOTTOM CASCODES AND MIRROR
xmnca gb ncas ip2 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, low Vgs
xmncb gn ncas ip1 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, low Vgs
xmnba ip2 gb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 7 uA; twice the 10 um width so Vdsat drops by 0.1 V, which ip needs at ss_cold and gn - ip at ff_hot
xmnbb ip1 gb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xmnba

* CLASS-AB BIAS STACKS
xmpd1 k1 k1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ xmpo over 15, sets the quiescent current near 45 uA
xmpd2 ab_p ab_p k1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ replica of xmpab
xmnsk ab_p nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.75 l=4.5 ad=1.957 as=1.957 pd=14.08 ps=14.08 $ 2.5 uA
xmnd1 k2 k2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xmno over 15, sets the quiescent current near 45 uA
xmnd2 ab_n ab_n k2 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ replica of xmnab
xmpsk ab_n pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16.9 l=9 ad=4.901 as=4.901 pd=34.38 ps=34.38 $ 2.5 uA

* OUTPUT STAGE
xmpo out gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 45 uA quiescent, 0.65 mS
xmno out gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 45 uA quiescent, 0.38 mS; narrow to lift gn, which must clear xmnbb and xmncb

* MILLER COMPENSATION
xcmp in1 out sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF to the cascode source, crossover held back from the mirror's gate pole
xcmn ip1 out sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF to the cascode source, crossover held back from the mirror's gate pole

* ESTIMATED WIRE LOADS
* Routes of met1 and met2 over substrate at about 0.1 fF/um plus fringe and vias. The
* Miller capacitors' bottom plates sit on out (top plate first), each 529 um2 of met3 at about 9 fF.
cin1 in1 vss 16f $ estimated wire load, N pair drain in buf_input to xmptb, xmpcb and xcmp, about 150 um
cin2 in2 vss 15f $ estimated wire load, N pair drain in buf_input to xmpta and xmpca, about 150 um
cip1 ip1 vss 16f $ estimated wire load, P pair drain in buf_input to xmnbb, xmncb and xcmn, about 150 um
cip2 ip2 vss 15f $ estimated wire load, P pair drain in buf_input to xmnba and xmnca, about 150 um
cgp gp vss 20f $ estimated wire load, xmpcb drain and class-AB pair to xmpo, about 80 um plus the gate strap along its 120 um
cgn gn vss 10f $ estimated wire load, xmncb drain and class-AB pair to xmno, about 80 um plus the gate strap along its 15 um
cgb gb vss 12f $ estimated wire load, xmnca and xmpfa drains to the gates of xmnba and xmnbb, about 100 um
cout out vss 49f $ estimated wire load, output drains, both Miller bottom plates and the return to fb, about 200 um of wide metal
.ends buf_output
