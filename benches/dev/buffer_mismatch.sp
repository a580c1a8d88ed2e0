Buffer alone in unity feedback at 2.375 V, offset and threshold draws of one mismatch sample
.include ../../cells/buf_input.sp

.include ../column_load.sp

* SUPPLY, BIAS AND INPUT
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vh h 0 2.375
vphi4 phi4 0 0
vphi4b phi4b 0 {vdd}
vslow islow 0 2.5 $ keeps the islow sink saturated, no phase driver here

* BUFFER AND COLUMN
xin h out in1 in2 ip1 ip2 nb pb phi4 phi4b vdd 0 buf_input
xout in1 in2 ip1 ip2 out nb pb ncas pcas vdd 0 buf_output
xbias ibias nb pb ncas pcas islow vdd 0 bias_mirror
xcol out far 0 column_load

.control
set num_threads=1
op
let offset_mv = (v(out)-v(h))*1000
print offset_mv

* THRESHOLD DRAWS
* delvto is the kit's only mismatch parameter of these devices. Each draw is echoed
* in mV so that the sample's offset can be rebuilt from its draws.
foreach device xin.xmnfh xin.xmnff xin.xmnsh xin.xmnsf xin.xmnph xin.xmnpf xin.xmnt xin.xmnb xin.xmndh xin.xmndf xin.xmngp xout.xmnab xout.xmnca xout.xmncb xout.xmnba xout.xmnbb xout.xmnsk xout.xmnd1 xout.xmnd2 xout.xmno xbias.xmnr xbias.xmnp xbias.xmnd xbias.xmnc xbias.xmnq xbias.xmns
  let draw_mv = @m.{$device}.msky130_fd_pr__nfet_g5v0d10v5[delvto]*1000
  echo draw $device $&draw_mv
end
foreach device xin.xmpfh xin.xmpff xin.xmpsh xin.xmpsf xin.xmpph xin.xmppf xin.xmpt xin.xmpb xin.xmpdh xin.xmpdf xin.xmpgn xout.xmpta xout.xmptb xout.xmpca xout.xmpcb xout.xmpfa xout.xmpab xout.xmpd1 xout.xmpd2 xout.xmpsk xout.xmpo xbias.xmpd xbias.xmpn xbias.xmpc xbias.xmpq
  let draw_mv = @m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[delvto]*1000
  echo draw $device $&draw_mv
end
.endc
.end
