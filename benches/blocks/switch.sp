* Jacaranda-Hold block run: SW2's and SW3's charge in place, and the tracking time constant, at nine levels

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ibias 0 ibias_src 10u
ribias ibias_src 0 10meg
rbias ibias_src ibias 1k

* LEVELS
* Each run takes one level as the levels bench does: the held level and the video before it are
* those of the line before it there, and the video after the pixel is the far level.
.param level=0.5 held=4.25 before=4.25 after=4.25
.param e0=1u

* SWITCH TIMING
* As the sequencer sets it from e0: SW1 and the boost on at e0, the boost off at +10 ns, SW2 off at
* +30 ns, SW1 off at +40 ns, SW3 on from +100 ns to +2.6 us, SW2 on at +3.8 us. Before e0 the
* channel holds the previous level, taken through SW1 and SW2 at the start.
.param ts=0.1n
vs1 s1_src 0 pwl(0 {vddl} 50n {vddl} {50n+ts} 0 {e0} 0 {e0+ts} {vddl} {e0+40n} {vddl} {e0+40n+ts} 0)
vs1n s1n_src 0 pwl(0 0 50n 0 {50n+ts} {vddl} {e0} {vddl} {e0+ts} 0 {e0+40n} 0 {e0+40n+ts} {vddl})
vs2 s2_src 0 pwl(0 {vddl} {e0+30n} {vddl} {e0+30n+ts} 0 {e0+3.8u} 0 {e0+3.8u+ts} {vddl})
vs2n s2n_src 0 pwl(0 0 {e0+30n} 0 {e0+30n+ts} {vddl} {e0+3.8u} {vddl} {e0+3.8u+ts} 0)
vs3 s3_src 0 pwl(0 0 {e0+100n} 0 {e0+100n+ts} {vddl} {e0+2.6u} {vddl} {e0+2.6u+ts} 0)
vs3n s3n_src 0 pwl(0 {vddl} {e0+100n} {vddl} {e0+100n+ts} 0 {e0+2.6u} 0 {e0+2.6u+ts} {vddl})
vs4 s4_src 0 pwl(0 0 {e0} 0 {e0+ts} {vddl} {e0+10n} {vddl} {e0+10n+ts} 0)
vs4n s4n_src 0 pwl(0 {vddl} {e0} {vddl} {e0+ts} 0 {e0+10n} 0 {e0+10n+ts} {vddl})
rs1 s1_src s1 50
rs1n s1n_src s1n 50
rs2 s2_src s2 50
rs2n s2n_src s2n 50
rs3 s3_src s3 50
rs3n s3n_src s3n 50
rs4 s4_src s4 50
rs4n s4n_src s4n 50

* KIT BUFFERS
xb1 s1 0 0 vddl vddl t1 sky130_fd_sc_hd__buf_2
xb1n s1n 0 0 vddl vddl t1n sky130_fd_sc_hd__buf_2
xb2 s2 0 0 vddl vddl t2 sky130_fd_sc_hd__buf_2
xb2n s2n 0 0 vddl vddl t2n sky130_fd_sc_hd__buf_2
xb3 s3 0 0 vddl vddl t3 sky130_fd_sc_hd__buf_2
xb3n s3n 0 0 vddl vddl t3n sky130_fd_sc_hd__buf_2
xb4 s4 0 0 vddl vddl t4 sky130_fd_sc_hd__buf_2
xb4n s4n 0 0 vddl vddl t4n sky130_fd_sc_hd__buf_2

* VIDEO
vvid vid_src 0 pwl(0 {held} 100n {held} 102n {before} {e0} {before} {e0+2n} {level} {e0+40n} {level} {e0+42n} {after})
rvid vid_src vin 200

* CHANNEL WITHOUT ITS SEQUENCER
xphase t1 t1n t2 t2n t3 t3n t4 t4n phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b islow vdd 0 phase_gen
xcore vin h out out phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b in1 in2 ip1 ip2 nb pb vdd 0 acc_core
xout in1 in2 ip1 ip2 out nb pb ncas pcas vdd 0 buf_output
xbias ibias nb pb ncas pcas islow vdd 0 bias_mirror
xcol out far 0 column_load

.control
set num_threads=1
compose levels values 0.5 4.25 0.96875 3.78125 1.4375 3.3125 1.90625 2.84375 2.375
compose helds values 4.25 0.5 4.25 0.96875 3.78125 1.4375 3.3125 1.90625 2.84375
compose befores values 4.25 0.5 4.25 0.5 4.25 0.5 4.25 0.5 0.5
compose afters values 4.25 0.5 4.25 0.5 4.25 0.5 4.25 0.5 4.25
foreach k 0 1 2 3 4 5 6 7 8
  setplot const
  let run_level = levels[$k]
  let run_held = helds[$k]
  let run_before = befores[$k]
  let run_after = afters[$k]
  let step_63 = run_held + 0.632*(run_level - run_held)
  alterparam level = $&run_level
  alterparam held = $&run_held
  alterparam before = $&run_before
  alterparam after = $&run_after
  reset
  save v(h) v(xcore.a) v(far)
  tran 1n 5.2u 0 5n
  echo "level_v = $&const.run_level"
  meas tran vh_copy_v find v(h) at=3.6u
  meas tran va_copy_v find v(xcore.a) at=3.6u
  meas tran va_merge_v find v(xcore.a) at=4.8u
  meas tran vh_merge_v find v(h) at=4.8u
  meas tran merged_v avg v(h) from=5.1u to=5.2u
  if const.run_level > const.run_held
    meas tran t63 when v(h)=$&const.step_63 rise=1 from=1u
  else
    meas tran t63 when v(h)=$&const.step_63 fall=1 from=1u
  end
  * From the held level to the pixel: the time to 63 % from the middle of the video's edge, which
  * also holds SW1's turn-on.
  let tau_track_s = t63 - 1.001u
  print tau_track_s
end
.endc
