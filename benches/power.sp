* Jacaranda-Hold supply power over one 20 us line, sequencer as kit cells
.include ../cells/channel.sp
.include seq_cells_view.sp
.include column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* LINE TIMING
* Only the active part of the line is simulated, from e0 to tw after it: the sample, steps 4 to
* 6 and the column's settling. The rest of the line is hold with the clock running, whose power
* repeats every clock period, so it is taken from the window's last 0.4 us. Before e0 the channel
* still settles from power-up, so that time is not used.
.param tl=20u te=1.49u tr=2n tw=4.7u
.csparam supply={vdd} logic_supply={vddl}
.csparam tl={tl} te={te} tw={tw}

.include line_drive.sp

* CLOCK
vclk clk_src 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50
* No capacitor on clk, whose load is the kit cells' own inputs. Behind 50 ohm a few fF more
* is a sub-picosecond pole that moves no edge and took a quarter of the solver's time.

* VIDEO
* A 3.75 V pixel after a 0.5 V line gives the highest line power of nine levels at tt.
vvid vid_src 0 pwl(0 0.5 {te} 0.5 {te+tr} 3.75 {te+40n} 3.75 {te+40n+tr} 0.5)
rvid vid_src vin 200

* CHANNEL AND COLUMN
xdut vin near clk rst_n slot blank ibias vdd vddl 0 channel
xcol near far 0 column_load

* The kit cells cost about 100 CPU seconds a simulated microsecond even at this tolerance. A
* 6 us line at reltol 1e-4 read 0.003 % lower and took half as long again. Bypass skips the
* devices whose terminal voltages have not moved since the last iteration, which between clock
* edges is most of the sequencer, and KLU factors the 7765-equation matrix. In CI runs of the
* same circuit they took the run from 1093 s to 514 s and the figure from 0.6926 to 0.6910 mW,
* 0.2 % lower (README, "CPU time per bench"). Bypass is for this average only: on the channel
* bench it moved the held error by 2 mV, so no other bench uses it.
.option reltol=1e-3 klu bypass=1
.tran 1n {te+tw}
.control
set num_threads=1
save vdd#branch vddl#branch vclk#branch v(clk_src)
run

* The reference current is counted as if drawn from vdd, and the clock's drive as logic power.
let power_vec = (-i(vdd)*supply - i(vddl)*logic_supply + 10u*supply - v(clk_src)*i(vclk))*1000
meas tran active_mw avg power_vec from={te} to={te+tw}
meas tran hold_mw avg power_vec from={te+tw-0.4u} to={te+tw}
let power_mw = (active_mw*tw + hold_mw*(tl - tw))/tl
print power_mw
.endc
.end
