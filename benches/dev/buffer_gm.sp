Buffer input-stage transconductance over the input range, from the loop gain at 100 kHz
.include ../../cells/buf_input.sp
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 100meg
vh h 0 2.375
vphi4 phi4 0 0
vphi4b phi4b 0 {vdd}
xslow islow islow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin h fb in1 in2 ip1 ip2 nb pb phi4 phi4b vdd 0 buf_input
xout in1 in2 ip1 ip2 out nb pb ncas pcas vdd 0 buf_output
xbias ibias nb pb ncas pcas islow vdd 0 bias_mirror
vinj fb out dc 0 ac 1
cl out 0 1p
.control
set num_threads=1
foreach level 0.5 0.75 1.0 1.25 1.5 1.75 2.0 2.25 2.375 2.5 2.75 3.0 3.25 3.5 3.75 4.0 4.25
  alter vh dc = $level
  ac lin 1 100k 100k
  * Loop gain at 100 kHz is gm over 2 pi f Cm, with Cm = 1.6 pF
  let gm_us = mag(v(out)/v(fb))*2*pi*100e3*1.6e-12*1e6
  print gm_us
  destroy all
end
.endc
.end
