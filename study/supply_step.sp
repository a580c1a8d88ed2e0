* Jacaranda-Hold supply step: 2.375 V held after a 0.5 V line, vdd stepped up 0.25 V and back
.include ../cells/channel.sp
.include ../benches/seq_rtl_view.sp
.include ../benches/column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* LINE TIMING
* Line a primes the held level at 0.5 V; line b samples 2.375 V and holds it to the end of
* the run. Step 6 of line b ends near e0b + 3.9 us, so both steps fall in a settled hold.
.param tl=6u te=1.49u tr=2n
.param e0a={te} e0b={te+tl}
.param tup={e0b+6u} tdown={e0b+8u} tedge=100n dvdd=0.25
.csparam e0b={e0b} tup={tup} tdown={tdown} tedge={tedge} dvdd={dvdd}

* SUPPLIES AND BIAS
vdd vdd 0 pwl(0 0 200n {vdd} {tup} {vdd} {tup+tedge} {vdd+dvdd} {tdown} {vdd+dvdd} {tdown+tedge} {vdd})
vddl vddl 0 pwl(0 0 200n {vddl})
ibias 0 ibias_src 10u
ribias ibias_src 0 10meg
rbias ibias_src ibias 1k

* RESET
vrst rst_src 0 pwl(0 0 205n 0 205.2n {vddl})
rrst rst_src rst_n 50

* SLOT AND BLANK
* Two lines only, with the edges of line_drive.sp's pulses, so that no third sample
* comes during the steps.
vslot slot_src 0 pwl(0 0 {e0a-19n} 0 {e0a-18.8n} {vddl} {e0a+1n} {vddl} {e0a+1.2n} 0
+ {e0b-19n} 0 {e0b-18.8n} {vddl} {e0b+1n} {vddl} {e0b+1.2n} 0)
rslot slot_src slot 50
vblank blank_src 0 pwl(0 0 {e0a+75n} 0 {e0a+75.2n} {vddl} {e0a+4.0752u} {vddl} {e0a+4.0754u} 0
+ {e0b+75n} 0 {e0b+75.2n} {vddl} {e0b+4.0752u} {vddl} {e0b+4.0754u} 0)
rblank blank_src blank 50

* CLOCK
vclk clk_src 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50

* VIDEO
vvid vid_src 0 pwl(0 4.25
+ {e0a} 4.25 {e0a+tr} 0.5 {e0a+40n} 0.5 {e0a+40n+tr} 4.25 {e0a+1u} 4.25 {e0a+1u+tr} 0.5
+ {e0b} 0.5 {e0b+tr} 2.375 {e0b+40n} 2.375 {e0b+40n+tr} 4.25)
rvid vid_src vin 200

* CHANNEL AND COLUMN
xdut vin near clk rst_n slot blank ibias vdd vddl 0 channel
xcol near far 0 column_load

.tran 1n {tdown+1.9u} 0 5n
.control
set num_threads=1
save v(far) v(near) v(vdd) v(xdut.h) v(xdut.xcore.a) v(xdut.phi1b) v(xdut.phi2) v(xdut.phi3b) v(xdut.pb)
run

* Waveforms: time far near vdd h a phi1b phi2 phi3b pb
set wr_singlescale
wrdata supply_step.dat v(far) v(near) v(vdd) v(xdut.h) v(xdut.xcore.a) v(xdut.phi1b) v(xdut.phi2) v(xdut.phi3b) v(xdut.pb)

* LEVELS BEFORE AND AFTER EACH STEP
* Each window ends 0.1 us before the next edge or the end of the run, as the channel bench
* reads its lines. far_early checks that the level has settled after the up step.
meas tran far_base avg v(far) from={e0b+5.6u} to={e0b+5.9u}
meas tran far_up avg v(far) from={tup+1.6u} to={tup+1.9u}
meas tran far_back avg v(far) from={tdown+1.6u} to={tdown+1.9u}
meas tran far_early avg v(far) from={tup+1.0u} to={tup+1.3u}
meas tran near_base avg v(near) from={e0b+5.6u} to={e0b+5.9u}
meas tran near_up avg v(near) from={tup+1.6u} to={tup+1.9u}
meas tran h_base avg v(xdut.h) from={e0b+5.6u} to={e0b+5.9u}
meas tran h_up avg v(xdut.h) from={tup+1.6u} to={tup+1.9u}
meas tran a_base avg v(xdut.xcore.a) from={e0b+5.6u} to={e0b+5.9u}
meas tran a_up avg v(xdut.xcore.a) from={tup+1.6u} to={tup+1.9u}

let err_2v375_mv = (far_base - 2.375)*1000
print err_2v375_mv

* Held level per volt of vdd: up step, then the step back down
let shift_up_mv_per_v = (far_up - far_base)*1000/dvdd
let shift_down_mv_per_v = (far_back - far_up)*1000/(-dvdd)
print shift_up_mv_per_v
print shift_down_mv_per_v
let shift_mv_per_v = shift_up_mv_per_v
print shift_mv_per_v
let shift_mv_per_v = shift_down_mv_per_v
print shift_mv_per_v

* Where it moves: the merged hold node, and the buffer between it and the column
let h_mv_per_v = (h_up - h_base)*1000/dvdd
let a_mv_per_v = (a_up - a_base)*1000/dvdd
let buffer_mv_per_v = ((near_up - h_up) - (near_base - h_base))*1000/dvdd
let return_mv = (far_back - far_base)*1000
let late_drift_mv = (far_up - far_early)*1000
print h_mv_per_v
print a_mv_per_v
print buffer_mv_per_v
print return_mv
print late_drift_mv
.endc
.end
