* Buffer bias: reference diode and the mirror, cascode and islow lines
.subckt bias_mirror ibias nb pb ncas pcas islow vdd vss

* REFERENCE
xmnr ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=27 l=4.5 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ 10 uA at about 1 V

* PMOS LINE
xmnp pb ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=4.5 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ 5 uA, so pb slews onto the fold sources' gates within a microsecond of power-up
xmpd pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=33.75 l=9 ad=9.7875 as=9.7875 pd=68.08 ps=68.08 $ 5 uA at the sources' density, stiff against coupled kicks

* NMOS LINE
xmpn nb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=33.75 l=9 ad=9.787 as=9.787 pd=68.08 ps=68.08 $ 5 uA
xmnd nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13.4 l=4.5 ad=3.886 as=3.886 pd=27.38 ps=27.38 $ 5 uA at the sinks' density, stiff against coupled kicks

* CASCODE LINES
xmpc ncas pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.75 l=9 ad=1.957 as=1.957 pd=14.08 ps=14.08 $ 1 uA
xmnc ncas ncas vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ narrow diode, about 1.5 V
xmnq pcas ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.7 l=4.5 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ 1 uA
xmpq pcas pcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow diode, about vdd - 1.4 V

* SLOW-EDGE CURRENT
xmns islow ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.7 l=4.5 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ 1 uA sink, saturated above 0.3 V

* ESTIMATED WIRE LOADS
cibias ibias vss 20f $ estimated wire load, channel pin to the reference diode, about 200 um
cnb nb vss 30f $ estimated wire load, to the follower sinks and N tail in buf_input and xmnsk in buf_output, about 300 um
cpb pb vss 30f $ estimated wire load, to the P follower sources, P tail, fold top sources and xmpsk, about 300 um
cncas ncas vss 15f $ estimated wire load, to the bottom cascodes in buf_output, about 150 um
cpcas pcas vss 15f $ estimated wire load, to the top cascodes in buf_output, about 150 um
cislow islow vss 30f $ estimated wire load, to phase_drv_slow in phase_gen, about 300 um
.ends bias_mirror
