* Jacaranda-Hold block run: capacitance on a and h and the buffer's DC error at nine levels, SW3's copy time constant

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ibias 0 ibias_src 10u
ribias ibias_src 0 10meg
rbias ibias_src ibias 1k

* PHASES
* Every switch open and the boost off, as in hold before step 6, each gate behind 1 kohm.
vphi_off phi_off 0 0
vphi_on phi_on 0 {vdd}
rphi1 phi_off phi1 1k
rphi1b phi_on phi1b 1k
rphi2 phi_off phi2 1k
rphi2b phi_on phi2b 1k
vphi3 phi3_src 0 0
vphi3b phi3b_src 0 {vdd}
rphi3 phi3_src phi3 1k
rphi3b phi3b_src phi3b 1k
rphi4 phi_off phi4 1k
rphi4b phi_on phi4b 1k

* LEVEL
* The level reaches vin through the video source's 200 ohm, and a and h through 10 Gohm each, so
* the test current sees only the node's capacitance.
vlevel level 0 2.375
rvid level vin 200
rbias_a level xcore.a 10g
rbias_h level h 10g
itest_a 0 xcore.a dc 0 ac 0
itest_h 0 h dc 0 ac 0

* CORE, BUFFER AND COLUMN
xcore vin h out out phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b in1 in2 ip1 ip2 nb pb vdd 0 acc_core
xout in1 in2 ip1 ip2 out nb pb ncas pcas vdd 0 buf_output
xbias ibias nb pb ncas pcas islow vdd 0 bias_mirror
xcol out far 0 column_load

.control
set num_threads=1
foreach level 0.5 0.96875 1.4375 1.90625 2.375 2.84375 3.3125 3.78125 4.25
  alter vlevel dc = $level
  op
  let vos_v = v(far) - v(h)
  echo "level_v = $level"
  print vos_v
  alter itest_a ac = 1n
  alter itest_h ac = 0
  ac lin 1 100k 100k
  let c_a_f = 1n/(2*pi*100e3*abs(v(xcore.a)))
  print c_a_f
  alter itest_a ac = 0
  alter itest_h ac = 1n
  ac lin 1 100k 100k
  let c_h_f = 1n/(2*pi*100e3*abs(v(h)))
  print c_h_f
end

* SW3'S COPY
* With SW3 on at 2.375 V, 1 uA into a gives SW3's on-resistance, which with the capacitance on
* a sets the copy's time constant.
alter itest_h ac = 0
alter vlevel dc = 2.375
op
let vdd_level = v(vdd)
alter vphi3 dc = $&vdd_level
alter vphi3b dc = 0
alter itest_a dc = 1u
op
let r_sw3_ohm = (v(xcore.a) - v(out))/1u
print r_sw3_ohm
.endc
