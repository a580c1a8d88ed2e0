Sequencer RTL in co-simulation, edge times from e0
.include ../sequencer_rtl.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND STIMULUS
* The clock rises at 10 ns + n * 20 ns. Slot covers the edge at 1290 ns (e0), after the
* drain count that reset starts, and blank rises 3.7 ns after e5, so step 4 falls on e8.
vlogic vddl 0 {vddl}
vclk clk_src 0 pulse(0 {vddl} 10n 200p 200p 9.8n 20n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 25n 0 25.2n {vddl})
rrst rst_src rst_n 50
vslot slot_src 0 pwl(0 0 1272n 0 1272.2n {vddl} 1292n {vddl} 1292.2n 0)
rslot slot_src slot 50
vblank blank_src 0 pwl(0 0 1393.7n 0 1393.9n {vddl} 5.1u {vddl} 5.1002u 0)
rblank blank_src blank 50

* SEQUENCER AND BUFFERS
xseq clk rst_n slot blank s1 s2 s3 s4 s1n s2n s3n s4n sequencer_rtl
xbuf1 s1 0 0 vddl vddl b1 sky130_fd_sc_hd__buf_2
xbuf2 s2 0 0 vddl vddl b2 sky130_fd_sc_hd__buf_2
xbuf3 s3 0 0 vddl vddl b3 sky130_fd_sc_hd__buf_2
xbuf4 s4 0 0 vddl vddl b4 sky130_fd_sc_hd__buf_2
xbuf1n s1n 0 0 vddl vddl b1n sky130_fd_sc_hd__buf_2
xbuf2n s2n 0 0 vddl vddl b2n sky130_fd_sc_hd__buf_2
xbuf3n s3n 0 0 vddl vddl b3n sky130_fd_sc_hd__buf_2
xbuf4n s4n 0 0 vddl vddl b4n sky130_fd_sc_hd__buf_2
cb1 b1 0 20f
cb2 b2 0 20f
cb3 b3 0 20f
cb4 b4 0 20f
cb1n b1n 0 20f
cb2n b2n 0 20f
cb3n b3n 0 20f
cb4n b4n 0 20f

* EDGE TIMES
.meas tran at_e0 when v(clk)={0.5*vddl} rise=1 td=1280n
.meas tran at_s1_on when v(s1)={0.5*vddl} rise=1 td=1280n
.meas tran at_s4_on when v(s4)={0.5*vddl} rise=1 td=1280n
.meas tran at_s4_off when v(s4)={0.5*vddl} fall=1 td=1280n
.meas tran at_s2_off when v(s2)={0.5*vddl} fall=1 td=1280n
.meas tran at_s1_off when v(s1)={0.5*vddl} fall=1 td=1280n
.meas tran at_s3_on when v(s3)={0.5*vddl} rise=1 td=1280n
.meas tran at_s3_off when v(s3)={0.5*vddl} fall=1 td=1280n
.meas tran at_s2_on when v(s2)={0.5*vddl} rise=1 td=1280n
.meas tran at_s1n_off when v(s1n)={0.5*vddl} fall=1 td=1280n
.meas tran at_s4n_off when v(s4n)={0.5*vddl} fall=1 td=1280n
.meas tran at_s4n_on when v(s4n)={0.5*vddl} rise=1 td=1280n
.meas tran at_s2n_on when v(s2n)={0.5*vddl} rise=1 td=1280n
.meas tran at_s1n_on when v(s1n)={0.5*vddl} rise=1 td=1280n
.meas tran at_s3n_off when v(s3n)={0.5*vddl} fall=1 td=1280n
.meas tran at_s3n_on when v(s3n)={0.5*vddl} rise=1 td=1280n
.meas tran at_s2n_off when v(s2n)={0.5*vddl} fall=1 td=1280n
.meas tran at_b1_on when v(b1)={0.5*vddl} rise=1 td=1280n
.meas tran at_b2_off when v(b2)={0.5*vddl} fall=1 td=1280n

.meas tran s1_on_ns param='(at_s1_on - at_e0)*1e9'
.meas tran s4_on_ns param='(at_s4_on - at_e0)*1e9'
.meas tran s4_off_ns param='(at_s4_off - at_e0)*1e9'
.meas tran s2_off_ns param='(at_s2_off - at_e0)*1e9'
.meas tran s1_off_ns param='(at_s1_off - at_e0)*1e9'
.meas tran s3_on_ns param='(at_s3_on - at_e0)*1e9'
.meas tran s3_off_ns param='(at_s3_off - at_e0)*1e9'
.meas tran s2_on_ns param='(at_s2_on - at_e0)*1e9'
.meas tran s1n_off_ns param='(at_s1n_off - at_e0)*1e9'
.meas tran s4n_off_ns param='(at_s4n_off - at_e0)*1e9'
.meas tran s4n_on_ns param='(at_s4n_on - at_e0)*1e9'
.meas tran s2n_on_ns param='(at_s2n_on - at_e0)*1e9'
.meas tran s1n_on_ns param='(at_s1n_on - at_e0)*1e9'
.meas tran s3n_off_ns param='(at_s3n_off - at_e0)*1e9'
.meas tran s3n_on_ns param='(at_s3n_on - at_e0)*1e9'
.meas tran s2n_off_ns param='(at_s2n_off - at_e0)*1e9'
.meas tran b1_on_ns param='(at_b1_on - at_e0)*1e9'
.meas tran b2_off_ns param='(at_b2_off - at_e0)*1e9'

.control
set num_threads=1
save v(clk) v(s1) v(s2) v(s3) v(s4) v(s1n) v(s2n) v(s3n) v(s4n) v(b1) v(b2)
tran 10p 5.0u 0 20p
quit
.endc
.end
