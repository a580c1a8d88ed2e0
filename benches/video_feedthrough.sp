* Jacaranda-Hold video feedthrough: held level at 2.375 V against a video step during the hold
.include ../cells/channel.sp
.include seq_rtl_view.sp
.include column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* LINE TIMING
* e0 of line k lies at 1.49 us + k * 6 us on a rising clock edge. Line 0 primes the held level
* at 0.5 V; line 1 samples 2.375 V and is read three times after its step 6, which ends at most
* 3.86 us after e0.
.param tl=6u te=1.49u tr=2n
.param e0a={te} e0b={te+tl}
.csparam e0b={e0b}

.include line_drive.sp

* CLOCK
* Rising edges fall on 10 ns + k * 20 ns, so every line's e0 is a rising edge.
vclk clk_src 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50

* VIDEO
* Line 1's pixel has its neighbours at 0.5 V. In the hold the video steps to 4.25 V at
* e0 + 4.7 us and back at e0 + 5.3 us, on clock edges, and each level is read from 0.3 us after
* its step (0.54 us after step 6 for the first).
vvid vid_src 0 pwl(0 4.25
+ {e0a} 4.25 {e0a+tr} 0.5 {e0a+40n} 0.5 {e0a+40n+tr} 4.25 {e0a+1u} 4.25 {e0a+1u+tr} 0.5
+ {e0b} 0.5 {e0b+tr} 2.375 {e0b+40n} 2.375 {e0b+40n+tr} 0.5
+ {e0b+4700n} 0.5 {e0b+4702n} 4.25 {e0b+5300n} 4.25 {e0b+5302n} 0.5)
rvid vid_src vin 200

* CHANNEL AND COLUMN
xdut vin near clk rst_n slot blank ibias vdd vddl 0 channel
xcol near far 0 column_load

.tran 1n {e0b+5.9u} 0 5n
.control
set num_threads=1
save v(far)
run

* READINGS
* Each window averages the held error rather than v(far), since meas keeps 7 digits and a shift
* of microvolts would be lost against 2.375 V.
let held_error = v(far) - 2.375
meas tran low_before avg held_error from={e0b+4.4u} to={e0b+4.7u}
meas tran high avg held_error from={e0b+5.0u} to={e0b+5.3u}
meas tran low_after avg held_error from={e0b+5.6u} to={e0b+5.9u}
let shift_mv = (high - low_before)*1000
print shift_mv
let shift_mv = (low_after - high)*1000
print shift_mv
.endc
.end
