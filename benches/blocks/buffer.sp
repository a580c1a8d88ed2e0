* Jacaranda-Hold block run: the buffer's DC error and its input capacitance at each level

.include drive.sp

* PHASES
* Every switch open and the boost off.
vs1 s1_src 0 0
vs1n s1n_src 0 {vddl}
vs2 s2_src 0 0
vs2n s2n_src 0 {vddl}
vs3 s3_src 0 0
vs3n s3n_src 0 {vddl}
vs4 s4_src 0 0
vs4n s4n_src 0 {vddl}

* LEVEL
* h is held at the level through 1 MH, which carries the input's leakage at DC and passes no
* test current at 100 kHz.
vlevel level 0 2.375
lbias_h level h 1meg
itest_h 0 h dc 0 ac 1n

* BUFFER AND COLUMN
xinput h out in1 in2 ip1 ip2 nb pb phi4 phi4b vdd 0 buf_input
xout in1 in2 ip1 ip2 out nb pb ncas pcas vdd 0 buf_output
xcol out far 0 column_load

.control
set num_threads=1
foreach level @LEVELS@
  alter vlevel dc = $level
  op
  let vos_v = v(far) - v(h)
  echo "level_v = $level"
  print vos_v
  ac lin 1 100k 100k
  let cin_f = 1n/(2*pi*100e3*abs(v(h)))
  print cin_f
  destroy all
end
.endc
