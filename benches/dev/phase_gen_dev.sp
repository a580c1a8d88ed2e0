phase generator at one corner, fed from kit buffers
.include ../../cells/phase_gen.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
iislow islow 0 1u

* SEQUENCER OUTPUTS
vtrue a_true 0 pwl(0 0 10n 0 10.2n {vddl} 60n {vddl} 60.2n 0)
vcomp a_comp 0 pwl(0 {vddl} 10n {vddl} 10.2n 0 60n 0 60.2n {vddl})
xbuf1 a_true 0 0 vddl vddl s1 sky130_fd_sc_hd__buf_2
xbuf1n a_comp 0 0 vddl vddl s1n sky130_fd_sc_hd__buf_2
xbuf2 a_true 0 0 vddl vddl s2 sky130_fd_sc_hd__buf_2
xbuf2n a_comp 0 0 vddl vddl s2n sky130_fd_sc_hd__buf_2
xbuf3 a_true 0 0 vddl vddl s3 sky130_fd_sc_hd__buf_2
xbuf3n a_comp 0 0 vddl vddl s3n sky130_fd_sc_hd__buf_2
xbuf4 a_true 0 0 vddl vddl s4 sky130_fd_sc_hd__buf_2
xbuf4n a_comp 0 0 vddl vddl s4n sky130_fd_sc_hd__buf_2

* PHASE GENERATOR
xdut s1 s1n s2 s2n s3 s3n s4 s4n phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b islow vdd 0 phase_gen

* SWITCH GATE LOADS
cphi1 phi1 0 70f
cphi1b phi1b 0 130f
cphi2 phi2 0 20f
cphi2b phi2b 0 20f
cphi3 phi3 0 5f
cphi3b phi3b 0 5f
cphi4 phi4 0 20f
cphi4b phi4b 0 20f

.control
set num_threads=1
save v(s1) v(s2) v(s3) v(s4) v(phi1) v(phi1b) v(phi2) v(phi2b) v(phi3) v(phi3b) v(phi4) v(phi4b) v(vdd) v(vddl) i(vvdd)
tran 10p 2u 0 200p
meas tran supply find v(vdd) at=1n
meas tran logic find v(vddl) at=1n
let half = supply/2
let low10 = supply*0.1
let high90 = supply*0.9
let logic_half = logic/2
meas tran t_s1_on when v(s1)=$&logic_half rise=1
meas tran t_s1_off when v(s1)=$&logic_half fall=1
meas tran t_phi1_on when v(phi1)=$&half rise=1
meas tran t_phib1_on when v(phi1b)=$&half fall=1
meas tran t_phi1_off when v(phi1)=$&half fall=1
meas tran t_phib1_off when v(phi1b)=$&half rise=1
let delay_on1_ns = (t_phi1_on - t_s1_on)*1e9
let delay_on1b_ns = (t_phib1_on - t_s1_on)*1e9
let delay_off1_ns = (t_phi1_off - t_s1_off)*1e9
let delay_off1b_ns = (t_phib1_off - t_s1_off)*1e9
let skew_on1_ns = (t_phi1_on - t_phib1_on)*1e9
let skew_off1_ns = (t_phi1_off - t_phib1_off)*1e9
meas tran t_phi1_hi when v(phi1)=$&high90 fall=1
meas tran t_phi1_lo when v(phi1)=$&low10 fall=1
meas tran t_phib1_lo when v(phi1b)=$&low10 rise=1
meas tran t_phib1_hi when v(phi1b)=$&high90 rise=1
let fall1_ns = (t_phi1_lo - t_phi1_hi)*1e9
let rise1b_ns = (t_phib1_hi - t_phib1_lo)*1e9
print delay_on1_ns delay_on1b_ns delay_off1_ns delay_off1b_ns skew_on1_ns skew_off1_ns fall1_ns rise1b_ns
meas tran t_s2_on when v(s2)=$&logic_half rise=1
meas tran t_s2_off when v(s2)=$&logic_half fall=1
meas tran t_phi2_on when v(phi2)=$&half rise=1
meas tran t_phib2_on when v(phi2b)=$&half fall=1
meas tran t_phi2_off when v(phi2)=$&half fall=1
meas tran t_phib2_off when v(phi2b)=$&half rise=1
let delay_on2_ns = (t_phi2_on - t_s2_on)*1e9
let delay_on2b_ns = (t_phib2_on - t_s2_on)*1e9
let delay_off2_ns = (t_phi2_off - t_s2_off)*1e9
let delay_off2b_ns = (t_phib2_off - t_s2_off)*1e9
let skew_on2_ns = (t_phi2_on - t_phib2_on)*1e9
let skew_off2_ns = (t_phi2_off - t_phib2_off)*1e9
meas tran t_phi2_hi when v(phi2)=$&high90 fall=1
meas tran t_phi2_lo when v(phi2)=$&low10 fall=1
meas tran t_phib2_lo when v(phi2b)=$&low10 rise=1
meas tran t_phib2_hi when v(phi2b)=$&high90 rise=1
let fall2_ns = (t_phi2_lo - t_phi2_hi)*1e9
let rise2b_ns = (t_phib2_hi - t_phib2_lo)*1e9
print delay_on2_ns delay_on2b_ns delay_off2_ns delay_off2b_ns skew_on2_ns skew_off2_ns fall2_ns rise2b_ns
meas tran t_s3_on when v(s3)=$&logic_half rise=1
meas tran t_s3_off when v(s3)=$&logic_half fall=1
meas tran t_phi3_on when v(phi3)=$&half rise=1
meas tran t_phib3_on when v(phi3b)=$&half fall=1
meas tran t_phi3_off when v(phi3)=$&half fall=1
meas tran t_phib3_off when v(phi3b)=$&half rise=1
let delay_on3_ns = (t_phi3_on - t_s3_on)*1e9
let delay_on3b_ns = (t_phib3_on - t_s3_on)*1e9
let delay_off3_ns = (t_phi3_off - t_s3_off)*1e9
let delay_off3b_ns = (t_phib3_off - t_s3_off)*1e9
let skew_on3_ns = (t_phi3_on - t_phib3_on)*1e9
let skew_off3_ns = (t_phi3_off - t_phib3_off)*1e9
meas tran t_phi3_hi when v(phi3)=$&high90 fall=1
meas tran t_phi3_lo when v(phi3)=$&low10 fall=1
meas tran t_phib3_lo when v(phi3b)=$&low10 rise=1
meas tran t_phib3_hi when v(phi3b)=$&high90 rise=1
let fall3_ns = (t_phi3_lo - t_phi3_hi)*1e9
let rise3b_ns = (t_phib3_hi - t_phib3_lo)*1e9
print delay_on3_ns delay_on3b_ns delay_off3_ns delay_off3b_ns skew_on3_ns skew_off3_ns fall3_ns rise3b_ns
meas tran t_s4_on when v(s4)=$&logic_half rise=1
meas tran t_s4_off when v(s4)=$&logic_half fall=1
meas tran t_phi4_on when v(phi4)=$&half rise=1
meas tran t_phib4_on when v(phi4b)=$&half fall=1
meas tran t_phi4_off when v(phi4)=$&half fall=1
meas tran t_phib4_off when v(phi4b)=$&half rise=1
let delay_on4_ns = (t_phi4_on - t_s4_on)*1e9
let delay_on4b_ns = (t_phib4_on - t_s4_on)*1e9
let delay_off4_ns = (t_phi4_off - t_s4_off)*1e9
let delay_off4b_ns = (t_phib4_off - t_s4_off)*1e9
let skew_on4_ns = (t_phi4_on - t_phib4_on)*1e9
let skew_off4_ns = (t_phi4_off - t_phib4_off)*1e9
meas tran t_phi4_hi when v(phi4)=$&high90 fall=1
meas tran t_phi4_lo when v(phi4)=$&low10 fall=1
meas tran t_phib4_lo when v(phi4b)=$&low10 rise=1
meas tran t_phib4_hi when v(phi4b)=$&high90 rise=1
let fall4_ns = (t_phi4_lo - t_phi4_hi)*1e9
let rise4b_ns = (t_phib4_hi - t_phib4_lo)*1e9
print delay_on4_ns delay_on4b_ns delay_off4_ns delay_off4b_ns skew_on4_ns skew_off4_ns fall4_ns rise4b_ns
meas tran supply_high avg i(vvdd) from=45n to=59n
meas tran supply_low avg i(vvdd) from=1.8u to=2u
let static_high_ua = -supply_high*1e6
let static_low_ua = -supply_low*1e6
print static_high_ua static_low_ua
.endc
.end
