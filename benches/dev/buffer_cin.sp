Buffer input capacitance at h and systematic offset over the range, unity feedback
.include ../../cells/buf_input.sp
vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 100meg
vh h 0 dc 2.375 ac 1
vphi4 phi4 0 0
vphi4b phi4b 0 {vdd}
xslow islow islow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin h out in1 in2 ip1 ip2 nb pb phi4 phi4b vdd 0 buf_input
xout in1 in2 ip1 ip2 out nb pb ncas pcas vdd 0 buf_output
xbias ibias nb pb ncas pcas islow vdd 0 bias_mirror
cl out 0 1p
.control
set num_threads=1
foreach level 0.5 2.375 4.25
  alter vh dc = $level
  ac lin 1 10k 10k
  let cin_ff = -imag(i(vh))/(2*pi*10e3)*1e15
  print cin_ff
  destroy all
end
dc vh 0.5 4.25 0.025
let offset_mv = (v(out)-v(h))*1e3
meas dc offset_max_mv max offset_mv
meas dc offset_min_mv min offset_mv
.endc
.end
