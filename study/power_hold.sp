* Jacaranda-Hold hold power against the held level, sequencer as RTL
.include ../cells/channel.sp
.include ../benches/seq_rtl_view.sp
.include ../benches/column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* LINE TIMING
.param tl=20u te=1.49u tr=2n tw=4.7u level=2.375
.csparam supply={vdd} logic_supply={vddl}
.csparam te={te} tw={tw}

.include ../benches/line_drive.sp

* CLOCK
vclk clk_src 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50

* VIDEO
vvid vid_src 0 pwl(0 0.5 {te} 0.5 {te+tr} {level} {te+40n} {level} {te+40n+tr} 0.5)
rvid vid_src vin 200

* CHANNEL AND COLUMN
xdut vin near clk rst_n slot blank ibias vdd vddl 0 channel
xcol near far 0 column_load

.tran 1n {te+tw}
.control
set num_threads=1
save vdd#branch vddl#branch vclk#branch v(clk_src)
run
let power_vec = (-i(vdd)*supply - i(vddl)*logic_supply + 10u*supply - v(clk_src)*i(vclk))*1000
meas tran active_mw avg power_vec from={te} to={te+tw}
meas tran hold_mw avg power_vec from={te+tw-0.4u} to={te+tw}
.endc
.end
