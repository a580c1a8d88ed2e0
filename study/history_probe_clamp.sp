* Jacaranda-Hold held 2.375 V, clamped follower sources, after 4.25 V, after 0.5 V and after itself, with the bias lines
.include ../cells/channel.sp
.include ../benches/seq_rtl_view.sp
.include ../benches/column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* LINE TIMING
* Line 0 primes the held level at 4.25 V; lines 1 to 4 hold 2.375, 0.5, 2.375 and 2.375 V.
.param tl=6u te=1.49u tr=2n
.param e0a={te} e0b={te+tl} e0c={te+2*tl} e0d={te+3*tl} e0e={te+4*tl}
.csparam e0b={e0b} e0c={e0c} e0d={e0d} e0e={e0e}

.include ../benches/line_drive.sp

* CLOCK
vclk clk_src 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50

* VIDEO
* The whole line sits at the line's level, stepping 80 ns before e0.
.param tv=80n
vvid vid_src 0 pwl(0 4.25
+ {e0b-tv} 4.25 {e0b-tv+tr} 2.375
+ {e0c-tv} 2.375 {e0c-tv+tr} 0.5
+ {e0d-tv} 0.5 {e0d-tv+tr} 2.375)
rvid vid_src vin 200

* CHANNEL AND COLUMN
xdut vin near clk rst_n slot blank ibias vdd vddl 0 channel
xcol near far 0 column_load

.tran 1n {e0e+5.9u} 0 5n
.control
set num_threads=1
save v(far) v(xdut.h) v(xdut.xcore.a) v(xdut.xcore.xinput.sph) v(xdut.xcore.xinput.snh) v(xdut.xcore.xinput.spf) v(xdut.xcore.xinput.snf) v(xdut.phi2) v(xdut.pb) v(xdut.nb) v(xdut.ncas) v(xdut.pcas) v(xdut.xcore.xinput.xph) v(xdut.xcore.xinput.ynh) v(xdut.xcore.xinput.xpf) v(xdut.xcore.xinput.ynf)
run
set wr_singlescale
wrdata history_probe.dat v(xdut.xcore.xinput.xph) v(xdut.xcore.xinput.ynh) v(xdut.xcore.xinput.xpf) v(xdut.xcore.xinput.ynf) v(far) v(xdut.h) v(xdut.xcore.a) v(xdut.xcore.xinput.sph) v(xdut.xcore.xinput.snh) v(xdut.xcore.xinput.spf) v(xdut.xcore.xinput.snf) v(xdut.phi2) v(xdut.pb) v(xdut.nb)

meas tran far_b avg v(far) from={e0b+5.6u} to={e0b+5.9u}
meas tran far_d avg v(far) from={e0d+5.6u} to={e0d+5.9u}
meas tran far_e avg v(far) from={e0e+5.6u} to={e0e+5.9u}
meas tran pb_ref avg v(xdut.pb) from={e0b+5.6u} to={e0b+5.9u}
meas tran nb_ref avg v(xdut.nb) from={e0b+5.6u} to={e0b+5.9u}
meas tran pb_b find v(xdut.pb) at={e0b+30n}
meas tran nb_b find v(xdut.nb) at={e0b+30n}
meas tran pb_d find v(xdut.pb) at={e0d+30n}
meas tran nb_d find v(xdut.nb) at={e0d+30n}
meas tran pb_e find v(xdut.pb) at={e0e+30n}
meas tran nb_e find v(xdut.nb) at={e0e+30n}
let after_high_mv = (far_b - 2.375)*1000
let after_low_mv = (far_d - 2.375)*1000
let after_self_mv = (far_e - 2.375)*1000
let pb_kick_high_mv = (pb_b - pb_ref)*1000
let nb_kick_high_mv = (nb_b - nb_ref)*1000
let pb_kick_low_mv = (pb_d - pb_ref)*1000
let nb_kick_low_mv = (nb_d - nb_ref)*1000
let pb_kick_self_mv = (pb_e - pb_ref)*1000
let nb_kick_self_mv = (nb_e - nb_ref)*1000
print after_high_mv after_low_mv after_self_mv
print pb_kick_high_mv nb_kick_high_mv pb_kick_low_mv nb_kick_low_mv pb_kick_self_mv nb_kick_self_mv
.endc
.end
