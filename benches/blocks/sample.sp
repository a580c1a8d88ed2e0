* Jacaranda-Hold block run: the sample through SW1 and SW2 into the buffer, up to the copy

.include drive.sp

* PHASES
* As the sequencer sets them from e0 (100 ns): SW1 and the boost on at e0, the boost off at
* +10 ns, SW2 off at +30 ns, SW1 off at +40 ns. SW3 stays open, and the run ends 1.2 us after e0,
* when the output has settled. Before e0 the channel holds the previous level, taken through SW1
* and SW2 until 20 ns.
.param level=2.375 previous=0.5 after=0.5 e0=100n ts=0.1n
vs1 s1_src 0 pwl(0 {vddl} 20n {vddl} {20n+ts} 0 {e0} 0 {e0+ts} {vddl} {e0+40n} {vddl} {e0+40n+ts} 0)
vs1n s1n_src 0 pwl(0 0 20n 0 {20n+ts} {vddl} {e0} {vddl} {e0+ts} 0 {e0+40n} 0 {e0+40n+ts} {vddl})
vs2 s2_src 0 pwl(0 {vddl} {e0+30n} {vddl} {e0+30n+ts} 0)
vs2n s2n_src 0 pwl(0 0 {e0+30n} 0 {e0+30n+ts} {vddl})
vs3 s3_src 0 0
vs3n s3n_src 0 {vddl}
vs4 s4_src 0 pwl(0 0 {e0} 0 {e0+ts} {vddl} {e0+10n} {vddl} {e0+10n+ts} 0)
vs4n s4n_src 0 pwl(0 {vddl} {e0} {vddl} {e0+ts} 0 {e0+10n} 0 {e0+10n+ts} {vddl})

* VIDEO
* The previous level, the pixel from e0 to e0 + 40 ns with 2 ns edges, then the far level.
vvid vid 0 pwl(0 {previous} {e0} {previous} {e0+2n} {level} {e0+40n} {level} {e0+42n} {after})
rvid vid vin 200

* SAMPLING NETWORK, BUFFER AND COLUMN
xsample vin a h out phi1 phi1b phi2 phi2b phi3 phi3b vdd 0 sample_net
xinput h out in1 in2 ip1 ip2 nb pb phi4 phi4b vdd 0 buf_input
xout in1 in2 ip1 ip2 out nb pb ncas pcas vdd 0 buf_output
xcol out far 0 column_load

.control
set num_threads=1
compose levels values @LEVELS@
compose previouses values @PREVIOUS@
foreach k @INDEX@
  setplot const
  let run_level = levels[$k]
  let run_previous = previouses[$k]
  alterparam level = $&run_level
  alterparam previous = $&run_previous
  alterparam after = $&run_previous
  reset
  save v(a) v(h)
  tran 1n 1.3u 0 5n
  echo "level_v = $&const.run_level"
  meas tran vh_open_v find v(h) at=130n
  meas tran va_open_v find v(a) at=130n
  meas tran vh_end_v find v(h) at=1.299u
  meas tran va_end_v find v(a) at=1.299u
end
.endc
