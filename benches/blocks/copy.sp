* Jacaranda-Hold block run: SW3's copy onto C1 and its charge as the slow edge opens it

.include drive.sp

* PHASES
* SW1 and SW2 open and the boost off. SW3 closes at 20 ns and opens at 220 ns on its slow edge;
* the run ends 1.2 us later, where the sequencer closes SW2.
.param level=2.375 ts=0.1n
vs1 s1_src 0 0
vs1n s1n_src 0 {vddl}
vs2 s2_src 0 0
vs2n s2n_src 0 {vddl}
vs3 s3_src 0 pwl(0 0 20n 0 {20n+ts} {vddl} 220n {vddl} {220n+ts} 0)
vs3n s3n_src 0 pwl(0 {vddl} 20n {vddl} {20n+ts} 0 220n 0 {220n+ts} {vddl})
vs4 s4_src 0 0
vs4n s4n_src 0 {vddl}

* LEVEL
* h holds the level and a starts 0.1 V above it, each through 1 MH, which carries the leakage and
* nothing faster, so that the copy's time constant shows. The video sits at the level behind SW1.
vlevel level 0 {level}
vstart start 0 {level+0.1}
lbias_h level h 1meg
lbias_a start a 1meg
rvid level vin 200

* SAMPLING NETWORK, BUFFER AND COLUMN
xsample vin a h out phi1 phi1b phi2 phi2b phi3 phi3b vdd 0 sample_net
xinput h out in1 in2 ip1 ip2 nb pb phi4 phi4b vdd 0 buf_input
xout in1 in2 ip1 ip2 out nb pb ncas pcas vdd 0 buf_output
xcol out far 0 column_load

.control
set num_threads=1
compose levels values @LEVELS@
foreach k @INDEX@
  setplot const
  let run_level = levels[$k]
  alterparam level = $&run_level
  reset
  save v(a) v(h) v(out)
  tran 1n 1.42u 0 5n
  echo "level_v = $&const.run_level"
  meas tran va_start_v find v(a) at=19n
  meas tran out_start_v find v(out) at=19n
  let va_63 = va_start_v + 0.632*(out_start_v - va_start_v)
  meas tran t_63 when v(a)=$&va_63 fall=1
  let tau_copy_s = t_63 - 20.05n
  print tau_copy_s
  meas tran va_open_v find v(a) at=220n
  meas tran vh_open_v find v(h) at=220n
  meas tran out_open_v find v(out) at=220n
  meas tran va_end_v find v(a) at=1.419u
  meas tran vh_end_v find v(h) at=1.419u
end
.endc
