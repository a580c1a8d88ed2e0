* Jacaranda-Hold block run: SW2's charge as it opens, between C1 and C2 with Cin's value on h

.include drive.sp

* PHASES
* SW1 on throughout, SW2 opening at 20 ns, SW3 open and the boost off.
.param ts=0.1n
vs1 s1_src 0 {vddl}
vs1n s1n_src 0 0
vs2 s2_src 0 pwl(0 {vddl} 20n {vddl} {20n+ts} 0)
vs2n s2n_src 0 pwl(0 0 20n 0 {20n+ts} {vddl})
vs3 s3_src 0 0
vs3n s3n_src 0 {vddl}
vs4 s4_src 0 0
vs4n s4n_src 0 {vddl}

* LEVEL
* The video source's 200 ohm on the C1 side, through SW1, with a sense source for the charge that
* SW2 returns to it. The buffer output, behind SW3, sits at the level.
.param level=2.375 cin=70f
vvid vid 0 {level}
rvid vid vid_r 200
vsense vid_r vin 0
rout vid out 100

* SAMPLING NETWORK
xsample vin a h out phi1 phi1b phi2 phi2b phi3 phi3b vdd 0 sample_net
ccin h 0 {cin}

.control
set num_threads=1
compose levels values @LEVELS@
compose cins values @CIN@
foreach k @INDEX@
  setplot const
  let run_level = levels[$k]
  let run_cin = cins[$k]
  alterparam level = $&run_level
  alterparam cin = $&run_cin
  reset
  save v(a) v(h) i(vsense)
  tran 0.01n 60n 0 0.2n
  echo "level_v = $&const.run_level"
  meas tran vh_before_v find v(h) at=19n
  meas tran vh_after_v find v(h) at=60n
  meas tran va_before_v find v(a) at=19n
  meas tran va_after_v find v(a) at=60n
  meas tran q_source_c integ i(vsense) from=19n to=60n
end
.endc
