Buffer follower boost against hold-node shift, sampling network of plain CMOS switches
.include tmpbuf/buf_input_probe.sp

.include ../column_load.sp

* One channel: vin settles at vfrom, then the pixel at vto starts at 1 us
.subckt boost_channel h out far phi1 phi1b phi2 phi2b phi4 phi4b vdd vfrom=0.5 vto=4.25
vin vin 0 pwl(0 {vfrom} 1u {vfrom} 1.002u {vto})
rs vin vs 200
xs1n vs phi1 a 0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs1p vs phi1b a vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xc1 a 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
xs2n a phi2 h 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2p a phi2b h vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc2 h 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
ibias vdd ibias 10u
xslow islow islow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin h out in1 in2 ip1 ip2 nb pb phi4 phi4b vdd 0 buf_input
xout in1 in2 ip1 ip2 out nb pb ncas pcas vdd 0 buf_output
xbias ibias nb pb ncas pcas islow vdd 0 bias_mirror
xline out far 0 column_load
.ends boost_channel

vdd vdd 0 {vdd}

* PHASES
* SW1 on until 0.5 us for the previous level, on again at 1 us, SW2 off at 1.030 us with a 5 ns fall, SW1 off at 1.040 us
vphi1 phi1 0 pwl(0 {vdd} 0.5u {vdd} 0.5005u 0 1u 0 1.0005u {vdd} 1.040u {vdd} 1.0405u 0)
vphi1b phi1b 0 pwl(0 0 0.5u 0 0.5005u {vdd} 1u {vdd} 1.0005u 0 1.040u 0 1.0405u {vdd})
vphi2 phi2 0 pwl(0 {vdd} 1.030u {vdd} 1.035u 0)
vphi2b phi2b 0 pwl(0 0 1.030u 0 1.035u {vdd})
vphi4 phi4 0 pwl(0 0 1u 0 1.0005u {vdd} 1.020u {vdd} 1.0205u 0)
vphi4b phi4b 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0 1.020u 0 1.0205u {vdd})
vlow low 0 0
vhigh high 0 {vdd}

* BOOSTED AND PLAIN CHANNELS, BOTH DIRECTIONS
xup h_up out_up far_up phi1 phi1b phi2 phi2b phi4 phi4b vdd boost_channel vfrom=0.5 vto=4.25
xdown h_down out_down far_down phi1 phi1b phi2 phi2b phi4 phi4b vdd boost_channel vfrom=4.25 vto=0.5
xupn h_upn out_upn far_upn phi1 phi1b phi2 phi2b low high vdd boost_channel vfrom=0.5 vto=4.25
xdownn h_downn out_downn far_downn phi1 phi1b phi2 phi2b low high vdd boost_channel vfrom=4.25 vto=0.5

.control
set num_threads=1
save all
tran 0.1n 4u 0 0.5n
meas tran up_open find v(h_up) at=1.036u
meas tran up_end find v(h_up) at=4u
meas tran down_open find v(h_down) at=1.036u
meas tran down_end find v(h_down) at=4u
meas tran upn_open find v(h_upn) at=1.036u
meas tran upn_end find v(h_upn) at=4u
meas tran downn_open find v(h_downn) at=1.036u
meas tran downn_end find v(h_downn) at=4u
let shift_up_mv = (up_end - up_open)*1e3
let shift_down_mv = (down_end - down_open)*1e3
let shift_up_plain_mv = (upn_end - upn_open)*1e3
let shift_down_plain_mv = (downn_end - downn_open)*1e3
print shift_up_mv shift_down_mv shift_up_plain_mv shift_down_plain_mv
wrdata boost_waves.txt v(h_up) v(xup.xin.snh) i(v.xup.xin.vsf) i(v.xup.xin.vss1) i(v.xup.xin.vsp) v(xup.xin.tp) v(out_up) v(xup.ip1)
.endc
.end
