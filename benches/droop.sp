* Jacaranda-Hold hold droop: a 0.5 V sample held for 50 us with the video at 4.25 V, clock stopped
.include ../cells/channel.sp
.include seq_rtl_view.sp
.include column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* LINE TIMING
* One slot and one blank only; the clock stops once the switch sequence has ended.
.param tl=200u te=1.01u tr=2n tstop={te+4.49u}
.csparam te={te}

.include line_drive.sp

* CLOCK
vclk clk_run 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
vgate clk_gate 0 pwl(0 1 {tstop} 1 {tstop+1n} 0)
bclk clk_src 0 v=v(clk_run)*v(clk_gate)
rclk clk_src clk 50
* No capacitor on clk, whose only load here is the RTL view's input bridge. Behind 50 ohm a
* few fF is a sub-picosecond pole that moves no edge and took 40 % of the solver's timepoints.

* VIDEO
vvid vid_src 0 pwl(0 4.25 {te} 4.25 {te+tr} 0.5 {te+40n} 0.5 {te+40n+tr} 4.25)
rvid vid_src vin 200

* CHANNEL AND COLUMN
xdut vin near clk rst_n slot blank ibias vdd vddl 0 channel
xcol near far 0 column_load

.tran 1n {te+57u}
.control
set num_threads=1
save v(far)
run
meas tran start avg v(far) from={te+5.8u} to={te+6u}
meas tran end avg v(far) from={te+55.8u} to={te+56u}
let droop_mv = abs(end - start)*1000
print droop_mv
.endc
.end
