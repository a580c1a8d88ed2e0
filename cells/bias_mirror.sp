* Buffer bias: reference diode, the mirror, cascode and islow lines, and the start-up of pb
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
xmnc ncas ncas vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow diode, about 1.55 V; 1 um leaves xmnbb 0.2 V above Vdsat at the cold corners and xmncb 0.2 V above its own at ff_hot
xmnq pcas ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.7 l=4.5 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ 1 uA
xmpq pcas pcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.94 l=10 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 $ narrow diode, about vdd - 1.75 V; 0.94 um puts the fold sources 0.2 V above Vdsat at ss_cold and the cascodes 0.2 V above theirs at ff_hot

* SLOW-EDGE CURRENT
xmns islow ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.7 l=4.5 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ 1 uA sink, saturated above 0.3 V

* START-UP
* xmsp pulls pb down from vdd at power-up, which xmnp's 5 uA alone takes more than a
* microsecond to do against the fold sources' gates. The detector xmsd is a fifth of xmpd
* against a 0.5 uA sink, so sd rises to vdd as pb comes within a few tens of millivolts of
* its settled value, and xmsp then sits with its gate about 1.3 V above its source.
xmsd sd pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.75 l=9 ad=1.957 as=1.957 pd=14.08 ps=14.08 $ 1 uA at the settled pb
xmss sd ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.35 l=4.5 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 0.5 uA, half the detector's current
xmsp vss sd pb vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 43 to 96 uA peak; 2/1 took pb 110 mV below settled at tt, 0.5/4 left it 4 mV high at 1.49 us

* ESTIMATED WIRE LOADS
cibias ibias vss 20f $ estimated wire load, channel pin to the reference diode, about 200 um
cnb nb vss 30f $ estimated wire load, to the follower sinks and N tail in buf_input and xmnsk in buf_output, about 300 um
cpb pb vss 30f $ estimated wire load, to the P follower sources, P tail, fold top sources and xmpsk, about 300 um
cncas ncas vss 15f $ estimated wire load, to the bottom cascodes in buf_output, about 150 um
cpcas pcas vss 15f $ estimated wire load, to the top cascodes in buf_output, about 150 um
cislow islow vss 30f $ estimated wire load, to phase_drv_slow in phase_gen, about 300 um
.ends bias_mirror
