* Jacaranda-Hold held level against vdd, split by coupling path, 2.375 V held into the column
.include ../cells/sample_net.sp
.include ../cells/buf_input.sp
.include ../benches/column_load.sp

* SUPPLIES
* The hold's vdd is split into the switch gates that sit at vdd, the sampling network's wells
* and the buffer with its bias, so that an AC run on each gives its share of the held level's
* shift. The buffer and its bias share one source because their bias lines are referred to it.
vsw vdd_sw 0 dc {vdd} ac 0
vbuf vdd_buf 0 dc {vdd} ac 0
ibias 0 ibias_src 10u
ribias ibias_src 0 10meg
rbias ibias_src ibias 1k
xslow islow islow vdd_buf vdd_buf sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands in for the slow driver's diode

* SWITCH GATES, HOLD STATE
vphi1 phi1 0 0
vphi1b phi1b 0 dc {vdd} ac 0
vphi2 phi2 0 dc {vdd} ac 0
vphi2b phi2b 0 0
vphi3 phi3 0 0
vphi3b phi3b 0 dc {vdd} ac 0
vphi4 phi4 0 0
vphi4b phi4b 0 dc {vdd} ac 0

* INPUT AND HELD LEVEL
* h and a float in the hold. A noiseless 1 Gohm resistor to the held level sets their DC level;
* at 1 kHz it takes 0.2 % off the coupled shift.
vvid vid 0 2.375
rvid vid vin 200
vref ref 0 2.375
rhold ref h 1g noisy=0

* CHANNEL CORE AND COLUMN
xsample vin a h out phi1 phi1b phi2 phi2b phi3 phi3b vdd_sw 0 sample_net
xinput h out in1 in2 ip1 ip2 nb pb phi4 phi4b vdd_buf 0 buf_input
xout in1 in2 ip1 ip2 out nb pb ncas pcas vdd_buf 0 buf_output
xbias ibias nb pb ncas pcas islow vdd_buf 0 bias_mirror
xcol out far 0 column_load

.control
set num_threads=1

* SHARES
* Each source in turn carries 1 V of AC; h and the far end are read in mV per volt.
foreach source vsw vbuf vphi1b vphi2 vphi3b vphi4b
  alter $source acmag = 1
  ac lin 1 1k 1k
  let h_mv_per_v = real(v(h))*1000
  let far_mv_per_v = real(v(far))*1000
  echo path $source
  print h_mv_per_v far_mv_per_v
  alter $source acmag = 0
  destroy all
end

* TOTAL
foreach source vsw vbuf vphi1b vphi2 vphi3b vphi4b
  alter $source acmag = 1
end
ac lin 1 1k 1k
let h_total_mv_per_v = real(v(h))*1000
let far_total_mv_per_v = real(v(far))*1000
print h_total_mv_per_v far_total_mv_per_v
.endc
.end
