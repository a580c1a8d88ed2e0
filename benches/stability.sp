Buffer loop gain and phase margin, column and 1 pF loads
* Loop broken at fb by a series injection source, so the DC loop stays closed

.include ../cells/phase_gen.sp
.include column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt stability_buffer vin out fb vdd vddl

* PHASES
* Tracking, as the sequencer leaves it: tie cells hold SW1 and SW2 on and SW3 and the boost
* off, through the channel's output buffers and its own phase generator.
xtie1 0 0 vddl vddl s1 s1n sky130_fd_sc_hd__conb_1
xtie2 0 0 vddl vddl s2 s2n sky130_fd_sc_hd__conb_1
xtie3 0 0 vddl vddl s3n s3 sky130_fd_sc_hd__conb_1
xtie4 0 0 vddl vddl s4n s4 sky130_fd_sc_hd__conb_1
xb1 s1 0 0 vddl vddl t1 sky130_fd_sc_hd__buf_2
xb1n s1n 0 0 vddl vddl t1n sky130_fd_sc_hd__buf_2
xb2 s2 0 0 vddl vddl t2 sky130_fd_sc_hd__buf_2
xb2n s2n 0 0 vddl vddl t2n sky130_fd_sc_hd__buf_2
xb3 s3 0 0 vddl vddl t3 sky130_fd_sc_hd__buf_2
xb3n s3n 0 0 vddl vddl t3n sky130_fd_sc_hd__buf_2
xb4 s4 0 0 vddl vddl t4 sky130_fd_sc_hd__buf_2
xb4n s4n 0 0 vddl vddl t4n sky130_fd_sc_hd__buf_2
xphase t1 t1n t2 t2n t3 t3n t4 t4n phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b islow vdd 0 phase_gen

* SOURCE AND BIAS
* h sees the source through 200 ohm and the closed SW1 and SW2, with C1 and C2.
rs vin vs 200
ibias 0 ibias_src 10u
ribias ibias_src 0 10meg
rbias ibias_src ibias 1k

* CORE, BUFFER AND BIAS
xcore vs h fb out phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b in1 in2 ip1 ip2 nb pb vdd 0 acc_core
xout in1 in2 ip1 ip2 out nb pb ncas pcas vdd 0 buf_output
xbias ibias nb pb ncas pcas islow vdd 0 bias_mirror
.ends stability_buffer

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vh vin 0 2.375

* COLUMN LOAD
xcol vin outc fbc vdd vddl stability_buffer
vinjc fbc outc dc 0 ac 1
xline outc farc 0 column_load

* 1 PF LOAD
xone vin outp fbp vdd vddl stability_buffer
vinjp fbp outp dc 0 ac 1
cone outp 0 1p

.control
set num_threads=1

* Levels around both follower cut-offs (N near 0.6 to 1.1 V, P near 3.4 to 4.2 V over
* the corners) as well as the range ends and mid-scale.
set missing = 0
foreach level 0.5 0.75 1.0 1.25 1.5 2.375 3.1 3.35 3.6 3.85 4.05 4.25
  alter vh dc = $level
  ac dec 40 1 1g
  let loop_column = -v(outc)/v(fbc)
  let loop_1pf = -v(outp)/v(fbp)
  let column_db = db(loop_column)
  let one_db = db(loop_1pf)
  let column_deg = 180/pi*cph(loop_column)
  let one_deg = 180/pi*cph(loop_1pf)
  let gain_db = column_db[0]
  echo level $level V
  print gain_db

  * Mid-scale loop gain for the datasheet's plot
  if $level = 2.375
    set wr_singlescale
    set wr_vecnames
    wrdata loop_2v375.dat column_db column_deg one_db one_deg
  end

  * A failed meas keeps its value from the previous level, so each crossover
  * starts from a sentinel
  let ugf_column_hz = -1
  let ugf_1pf_hz = -1
  meas ac ugf_column_hz when column_db=0 fall=1
  meas ac ugf_1pf_hz when one_db=0 fall=1
  if ugf_column_hz > 0
    meas ac phase_column_deg find column_deg at=ugf_column_hz
    let pm_column_deg = 180 + phase_column_deg
    let ugf_column_mhz = ugf_column_hz/1e6
    print pm_column_deg ugf_column_mhz
  else
    echo no 0 dB crossing with the column load at $level V
    set missing = 1
  end
  if ugf_1pf_hz > 0
    meas ac phase_1pf_deg find one_deg at=ugf_1pf_hz
    let pm_1pf_deg = 180 + phase_1pf_deg
    let ugf_1pf_mhz = ugf_1pf_hz/1e6
    print pm_1pf_deg ugf_1pf_mhz
  else
    echo no 0 dB crossing with the 1 pF load at $level V
    set missing = 1
  end
  destroy all
end

* A level without a crossover has no phase margin, so the run must not pass on the
* other levels. A non-zero exit voids the run, and sign-off fails both rows.
if $missing > 0
  echo stability bench void: a loop gain without a 0 dB crossing
  quit 1
end
.endc
.end
