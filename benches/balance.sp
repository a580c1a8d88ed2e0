Balance of C1 against C2 and the buffer input at 2.375 V, switches off, buffer in unity feedback
.include ../cells/bias_mirror.sp
.include ../cells/buf_output.sp
.include column_load.sp

vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 100meg
xslow islow islow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands in for the slow driver's diode

* PHASES, SW1 TO SW3 AND THE BOOST OFF
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 0
vphi2b phi2b 0 {vdd}
vphi3 phi3 0 0
vphi3b phi3b 0 {vdd}
vphi4 phi4 0 0
vphi4b phi4b 0 {vdd}

* SOURCES
* C1's top plate has no port, so its source reaches the core's own net a.
vs vs 0 2.375
rs vs vin 200
vh h 0 dc 2.375 ac 0
va xcore.a 0 dc 2.375 ac 0

xcore vin h out out phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b in1 in2 ip1 ip2 nb pb vdd 0 acc_core
xout in1 in2 ip1 ip2 out nb pb ncas pcas vdd 0 buf_output
xbias ibias nb pb ncas pcas islow vdd 0 bias_mirror
xline out far 0 column_load

.control
set num_threads=1
alter @va[acmag] = 1
ac lin 1 10k 10k
let c1_ff = -imag(i(va))/(2*pi*10e3)*1e15
print c1_ff
alter @va[acmag] = 0
alter @vh[acmag] = 1
ac lin 1 10k 10k
let c2_cin_ff = -imag(i(vh))/(2*pi*10e3)*1e15
print c2_cin_ff
let balance_pct = (ac1.c1_ff - c2_cin_ff)/c2_cin_ff*100
print balance_pct
.endc
.end
