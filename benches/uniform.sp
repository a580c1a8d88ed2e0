* Jacaranda-Hold channel: held level on a uniform field, each level after the far level and after itself
.include ../cells/channel.sp
.include seq_rtl_view.sp
.include column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* LINE TIMING
* e0 of line k lies at 1.49 us + k * 6 us on a rising clock edge. Line 0 primes the held level
* at 4.25 V; lines 1 to 6 hold 0.5, 0.5, 4.25, 4.25, 2.375 and 2.375 V and are measured.
.param tl=6u te=1.49u tr=2n
.param e0a={te} e0b={te+tl} e0c={te+2*tl} e0d={te+3*tl} e0e={te+4*tl} e0f={te+5*tl} e0g={te+6*tl}
.csparam e0b={e0b} e0c={e0c} e0d={e0d} e0e={e0e} e0f={e0f} e0g={e0g}

.include line_drive.sp

* CLOCK
* Rising edges fall on 10 ns + k * 20 ns, so every line's e0 is a rising edge.
vclk clk_src 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50

* VIDEO
* The whole line, pixel and neighbours, sits at the line's level. The level steps 80 ns before
* e0, after the previous line's reading has ended.
.param tv=80n
vvid vid_src 0 pwl(0 4.25
+ {e0b-tv} 4.25 {e0b-tv+tr} 0.5
+ {e0d-tv} 0.5 {e0d-tv+tr} 4.25
+ {e0f-tv} 4.25 {e0f-tv+tr} 2.375)
rvid vid_src vin 200

* CHANNEL AND COLUMN
xdut vin near clk rst_n slot blank ibias vdd vddl 0 channel
xcol near far 0 column_load

* The solver's step is at most 5 ns; without the fourth argument ngspice holds it to the 1 ns
* print step. Error control at reltol sets the step wherever anything moves: against 1 ns, held
* levels moved by at most 2 uV, droop not at all and settling by 1 ns, and runs took 20 to 30 %
* less time (README, "CPU time per bench").
.tran 1n {e0g+5.9u} 0 5n
.control
set num_threads=1
save v(far)
run

* HELD LEVELS
meas tran far_b avg v(far) from={e0b+5.6u} to={e0b+5.9u}
meas tran far_c avg v(far) from={e0c+5.6u} to={e0c+5.9u}
meas tran far_d avg v(far) from={e0d+5.6u} to={e0d+5.9u}
meas tran far_e avg v(far) from={e0e+5.6u} to={e0e+5.9u}
meas tran far_f avg v(far) from={e0f+5.6u} to={e0f+5.9u}
meas tran far_g avg v(far) from={e0g+5.6u} to={e0g+5.9u}

let err_0v5_far_mv = (far_b - 0.5)*1000
let err_0v5_self_mv = (far_c - 0.5)*1000
let err_4v25_far_mv = (far_d - 4.25)*1000
let err_4v25_self_mv = (far_e - 4.25)*1000
let err_2v375_far_mv = (far_f - 2.375)*1000
let err_2v375_self_mv = (far_g - 2.375)*1000
print err_0v5_far_mv
print err_0v5_self_mv
print err_4v25_far_mv
print err_4v25_self_mv
print err_2v375_far_mv
print err_2v375_self_mv

let error_mv = err_0v5_far_mv
print error_mv
let error_mv = err_0v5_self_mv
print error_mv
let error_mv = err_4v25_far_mv
print error_mv
let error_mv = err_4v25_self_mv
print error_mv
let error_mv = err_2v375_far_mv
print error_mv
let error_mv = err_2v375_self_mv
print error_mv

* HISTORY
* Held after itself minus held after the far level (after 4.25 V for 2.375 V).
let history_mv = err_0v5_self_mv - err_0v5_far_mv
print history_mv
let history_mv = err_4v25_self_mv - err_4v25_far_mv
print history_mv
let history_mv = err_2v375_self_mv - err_2v375_far_mv
print history_mv
.endc
.end
