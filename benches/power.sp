* Jacaranda-Hold supply power over one 20 us line, sequencer as kit cells
.include ../cells/channel.sp
.include seq_cells_view.sp
.include column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* LINE TIMING
.param tl=20u te=1.01u tr=2n
.csparam supply={vdd} logic_supply={vddl}
.csparam te={te}

.include line_drive.sp

* CLOCK
vclk clk_src 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50
cclk clk 0 5f

* VIDEO
vvid vid_src 0 pwl(0 0.5 {te} 0.5 {te+tr} 4.25 {te+40n} 4.25 {te+40n+tr} 0.5)
rvid vid_src vin 200

* CHANNEL AND COLUMN
xdut vin near clk rst_n slot blank ibias vdd vddl 0 channel
xcol near far 0 column_load

* The reference current is counted as if drawn from vdd, and the clock's drive as logic power.
.tran 1n {te+19.5u}
.control
set num_threads=1
save vdd#branch vddl#branch vclk#branch v(clk_src)
run
meas tran ivdd avg i(vdd) from={te-0.5u} to={te+19.5u}
meas tran ivddl avg i(vddl) from={te-0.5u} to={te+19.5u}
let pclk_vec = -v(clk_src)*i(vclk)
meas tran pclk avg pclk_vec from={te-0.5u} to={te+19.5u}
let power_mw = (-ivdd*supply - ivddl*logic_supply + 10u*supply + pclk)*1000
print power_mw
.endc
.end
