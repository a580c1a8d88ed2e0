* Jacaranda-Hold block run: capacitance of a and h in the sampling network, every switch open

.include drive.sp

* PHASES
vs1 s1_src 0 0
vs1n s1n_src 0 {vddl}
vs2 s2_src 0 0
vs2n s2n_src 0 {vddl}
vs3 s3_src 0 0
vs3n s3n_src 0 {vddl}
vs4 s4_src 0 0
vs4n s4n_src 0 {vddl}

* LEVEL
* The video and the buffer output sit at the level; a and h reach it through 1 MH each.
vlevel level 0 2.375
rvid level vin 200
rout level out 100
lbias_a level a 1meg
lbias_h level h 1meg
itest_a 0 a dc 0 ac 0
itest_h 0 h dc 0 ac 0

* SAMPLING NETWORK
xsample vin a h out phi1 phi1b phi2 phi2b phi3 phi3b vdd 0 sample_net

.control
set num_threads=1
foreach level @LEVELS@
  alter vlevel dc = $level
  op
  echo "level_v = $level"
  alter itest_a ac = 1n
  alter itest_h ac = 0
  ac lin 1 100k 100k
  let zaa_im = imag(v(a))/1n
  let zha_im = imag(v(h))/1n
  print zaa_im zha_im
  alter itest_a ac = 0
  alter itest_h ac = 1n
  ac lin 1 100k 100k
  let zhh_im = imag(v(h))/1n
  let zah_im = imag(v(a))/1n
  print zhh_im zah_im
  destroy all
end
.endc
