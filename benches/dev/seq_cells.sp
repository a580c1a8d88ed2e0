Sequencer kit cells against the RTL, edge times from e0
.include ../sequencer_rtl.sp
.include ../../build/rtl/sequencer_cells.sp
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

* RTL AND CELLS
* Each output drives a buf_2, as in the channel.
xrtl clk rst_n slot blank r1 r2 r3 r4 r1n r2n r3n r4n sequencer_rtl
xcells clk rst_n slot blank c1 c2 c3 c4 c1n c2n c3n c4n vddl 0 sequencer_cells
xbuf_r1 r1 0 0 vddl vddl br1 sky130_fd_sc_hd__buf_2
xbuf_r2 r2 0 0 vddl vddl br2 sky130_fd_sc_hd__buf_2
xbuf_r3 r3 0 0 vddl vddl br3 sky130_fd_sc_hd__buf_2
xbuf_r4 r4 0 0 vddl vddl br4 sky130_fd_sc_hd__buf_2
xbuf_r1n r1n 0 0 vddl vddl br1n sky130_fd_sc_hd__buf_2
xbuf_r2n r2n 0 0 vddl vddl br2n sky130_fd_sc_hd__buf_2
xbuf_r3n r3n 0 0 vddl vddl br3n sky130_fd_sc_hd__buf_2
xbuf_r4n r4n 0 0 vddl vddl br4n sky130_fd_sc_hd__buf_2
xbuf_c1 c1 0 0 vddl vddl bc1 sky130_fd_sc_hd__buf_2
xbuf_c2 c2 0 0 vddl vddl bc2 sky130_fd_sc_hd__buf_2
xbuf_c3 c3 0 0 vddl vddl bc3 sky130_fd_sc_hd__buf_2
xbuf_c4 c4 0 0 vddl vddl bc4 sky130_fd_sc_hd__buf_2
xbuf_c1n c1n 0 0 vddl vddl bc1n sky130_fd_sc_hd__buf_2
xbuf_c2n c2n 0 0 vddl vddl bc2n sky130_fd_sc_hd__buf_2
xbuf_c3n c3n 0 0 vddl vddl bc3n sky130_fd_sc_hd__buf_2
xbuf_c4n c4n 0 0 vddl vddl bc4n sky130_fd_sc_hd__buf_2

* EDGE TIMES
.meas tran at_e0 when v(clk)={0.5*vddl} rise=1 td=1280n
.meas tran at_r1_on when v(r1)={0.5*vddl} rise=1 td=1280n
.meas tran at_r4_on when v(r4)={0.5*vddl} rise=1 td=1280n
.meas tran at_r4_off when v(r4)={0.5*vddl} fall=1 td=1280n
.meas tran at_r2_off when v(r2)={0.5*vddl} fall=1 td=1280n
.meas tran at_r1_off when v(r1)={0.5*vddl} fall=1 td=1280n
.meas tran at_r3_on when v(r3)={0.5*vddl} rise=1 td=1280n
.meas tran at_r3_off when v(r3)={0.5*vddl} fall=1 td=1280n
.meas tran at_r2_on when v(r2)={0.5*vddl} rise=1 td=1280n
.meas tran at_r1n_off when v(r1n)={0.5*vddl} fall=1 td=1280n
.meas tran at_r4n_off when v(r4n)={0.5*vddl} fall=1 td=1280n
.meas tran at_r4n_on when v(r4n)={0.5*vddl} rise=1 td=1280n
.meas tran at_r2n_on when v(r2n)={0.5*vddl} rise=1 td=1280n
.meas tran at_r1n_on when v(r1n)={0.5*vddl} rise=1 td=1280n
.meas tran at_r3n_off when v(r3n)={0.5*vddl} fall=1 td=1280n
.meas tran at_r3n_on when v(r3n)={0.5*vddl} rise=1 td=1280n
.meas tran at_r2n_off when v(r2n)={0.5*vddl} fall=1 td=1280n
.meas tran at_c1_on when v(c1)={0.5*vddl} rise=1 td=1280n
.meas tran at_c4_on when v(c4)={0.5*vddl} rise=1 td=1280n
.meas tran at_c4_off when v(c4)={0.5*vddl} fall=1 td=1280n
.meas tran at_c2_off when v(c2)={0.5*vddl} fall=1 td=1280n
.meas tran at_c1_off when v(c1)={0.5*vddl} fall=1 td=1280n
.meas tran at_c3_on when v(c3)={0.5*vddl} rise=1 td=1280n
.meas tran at_c3_off when v(c3)={0.5*vddl} fall=1 td=1280n
.meas tran at_c2_on when v(c2)={0.5*vddl} rise=1 td=1280n
.meas tran at_c1n_off when v(c1n)={0.5*vddl} fall=1 td=1280n
.meas tran at_c4n_off when v(c4n)={0.5*vddl} fall=1 td=1280n
.meas tran at_c4n_on when v(c4n)={0.5*vddl} rise=1 td=1280n
.meas tran at_c2n_on when v(c2n)={0.5*vddl} rise=1 td=1280n
.meas tran at_c1n_on when v(c1n)={0.5*vddl} rise=1 td=1280n
.meas tran at_c3n_off when v(c3n)={0.5*vddl} fall=1 td=1280n
.meas tran at_c3n_on when v(c3n)={0.5*vddl} rise=1 td=1280n
.meas tran at_c2n_off when v(c2n)={0.5*vddl} fall=1 td=1280n

.meas tran s1_on_ns param='(at_c1_on - at_e0)*1e9'
.meas tran s4_on_ns param='(at_c4_on - at_e0)*1e9'
.meas tran s4_off_ns param='(at_c4_off - at_e0)*1e9'
.meas tran s2_off_ns param='(at_c2_off - at_e0)*1e9'
.meas tran s1_off_ns param='(at_c1_off - at_e0)*1e9'
.meas tran s3_on_ns param='(at_c3_on - at_e0)*1e9'
.meas tran s3_off_ns param='(at_c3_off - at_e0)*1e9'
.meas tran s2_on_ns param='(at_c2_on - at_e0)*1e9'
.meas tran s1n_off_ns param='(at_c1n_off - at_e0)*1e9'
.meas tran s4n_off_ns param='(at_c4n_off - at_e0)*1e9'
.meas tran s4n_on_ns param='(at_c4n_on - at_e0)*1e9'
.meas tran s2n_on_ns param='(at_c2n_on - at_e0)*1e9'
.meas tran s1n_on_ns param='(at_c1n_on - at_e0)*1e9'
.meas tran s3n_off_ns param='(at_c3n_off - at_e0)*1e9'
.meas tran s3n_on_ns param='(at_c3n_on - at_e0)*1e9'
.meas tran s2n_off_ns param='(at_c2n_off - at_e0)*1e9'

* CELLS LATER THAN RTL
.meas tran s1_on_lag_ps param='(at_c1_on - at_r1_on)*1e12'
.meas tran s4_on_lag_ps param='(at_c4_on - at_r4_on)*1e12'
.meas tran s4_off_lag_ps param='(at_c4_off - at_r4_off)*1e12'
.meas tran s2_off_lag_ps param='(at_c2_off - at_r2_off)*1e12'
.meas tran s1_off_lag_ps param='(at_c1_off - at_r1_off)*1e12'
.meas tran s3_on_lag_ps param='(at_c3_on - at_r3_on)*1e12'
.meas tran s3_off_lag_ps param='(at_c3_off - at_r3_off)*1e12'
.meas tran s2_on_lag_ps param='(at_c2_on - at_r2_on)*1e12'
.meas tran s1n_off_lag_ps param='(at_c1n_off - at_r1n_off)*1e12'
.meas tran s4n_off_lag_ps param='(at_c4n_off - at_r4n_off)*1e12'
.meas tran s4n_on_lag_ps param='(at_c4n_on - at_r4n_on)*1e12'
.meas tran s2n_on_lag_ps param='(at_c2n_on - at_r2n_on)*1e12'
.meas tran s1n_on_lag_ps param='(at_c1n_on - at_r1n_on)*1e12'
.meas tran s3n_off_lag_ps param='(at_c3n_off - at_r3n_off)*1e12'
.meas tran s3n_on_lag_ps param='(at_c3n_on - at_r3n_on)*1e12'
.meas tran s2n_off_lag_ps param='(at_c2n_off - at_r2n_off)*1e12'

.control
set num_threads=1
save v(clk) v(r1) v(r2) v(r3) v(r4) v(r1n) v(r2n) v(r3n) v(r4n) v(c1) v(c2) v(c3) v(c4) v(c1n) v(c2n) v(c3n) v(c4n)
tran 10p 5.0u
quit
.endc
.end
