* Jacaranda-Hold settling: 0.5 to 4.25 V and back into the column, read at the far end
.include ../cells/channel.sp
.include seq_rtl_view.sp
.include column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* LINE TIMING
* Line 0 primes the held level at 0.5 V; lines 1 and 2 step up and back down.
.param tl=10u te=1.49u tr=2n
.param e0a={te} e0b={te+tl} e0c={te+2*tl}

.include line_drive.sp

* CLOCK
* Rising edges fall on 10 ns + k * 20 ns, so every line's e0 is a rising edge.
vclk clk_src 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50
* No capacitor on clk, whose only load here is the RTL view's input bridge. Behind 50 ohm a
* few fF is a sub-picosecond pole that moves no edge and took 40 % of the solver's timepoints.

* VIDEO
vvid vid_src 0 pwl(0 4.25
+ {e0a} 4.25 {e0a+tr} 0.5 {e0a+40n} 0.5 {e0a+40n+tr} 4.25 {e0a+1u} 4.25 {e0a+1u+tr} 0.5
+ {e0b} 0.5 {e0b+tr} 4.25 {e0b+40n} 4.25 {e0b+40n+tr} 0.5 {e0b+1u} 0.5 {e0b+1u+tr} 4.25
+ {e0c} 4.25 {e0c+tr} 0.5 {e0c+40n} 0.5 {e0c+40n+tr} 4.25)
rvid vid_src vin 200

* CHANNEL AND COLUMN
xdut vin near clk rst_n slot blank ibias vdd vddl 0 channel
xcol near far 0 column_load

* Output starts at the first e0, so that reset's drain count at power-up, which closes SW2 near
* 1.44 us, is not taken for a line's step 6.
* The solver's step is at most 5 ns; without the fourth argument ngspice holds it to the 1 ns
* print step. Error control at reltol sets the step wherever anything moves: against 1 ns, held
* levels moved by at most 2 uV, droop not at all and settling by 1 ns, and runs took 20 to 30 %
* less time (README, "CPU time per bench").
.tran 1n {e0c+9.9u} {e0a} 5n
.control
set num_threads=1
save v(far) v(xdut.phi2)
run
set wr_singlescale
wrdata settle.dat v(far) v(xdut.phi2)
.endc
.end
