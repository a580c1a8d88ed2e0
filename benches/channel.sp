* Jacaranda-Hold channel: held error at 4.25, 0.5 and 2.375 V, each after a far level
.include ../cells/channel.sp
.include seq_rtl_view.sp
.include column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* LINE TIMING
* e0 of line k lies at 1.49 us + k * 6 us on a rising clock edge. Line 0 only primes the
* held level at 0.5 V; lines 1 to 3 are measured.
.param tl=6u te=1.49u tr=2n
.param e0a={te} e0b={te+tl} e0c={te+2*tl} e0d={te+3*tl}
.csparam e0b={e0b} e0c={e0c} e0d={e0d}

.include line_drive.sp

* CLOCK
* Rising edges fall on 10 ns + k * 20 ns, so every line's e0 is a rising edge.
vclk clk_src 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50
* No capacitor on clk, whose only load here is the RTL view's input bridge. Behind 50 ohm a
* few fF is a sub-picosecond pole that moves no edge and took 40 % of the solver's timepoints.

* VIDEO
* Each pixel is 40 ns from e0 with its neighbours at the far end of the range. From the first
* clock edge after blank to the end of the reading, vvid hands the line to vstream, a seeded
* pixel stream in series with it. vvid falls to 0 V as vstream rises, on the same time
* expressions, so that the two make one 2 ns edge.
vvid vid_src 0 pwl(0 4.25
+ {e0a} 4.25 {e0a+tr} 0.5 {e0a+40n} 0.5 {e0a+40n+tr} 4.25 {e0a+1u} 4.25 {e0a+1u+tr} 0.5
+ {e0a+4080n} 0.5 {e0a+4082n} 0 {e0a+5900n} 0 {e0a+5902n} 0.5
+ {e0b} 0.5 {e0b+tr} 4.25 {e0b+40n} 4.25 {e0b+40n+tr} 0.5 {e0b+1u} 0.5 {e0b+1u+tr} 4.25
+ {e0b+4080n} 4.25 {e0b+4082n} 0 {e0b+5900n} 0 {e0b+5902n} 4.25
+ {e0c} 4.25 {e0c+tr} 0.5 {e0c+40n} 0.5 {e0c+40n+tr} 4.25 {e0c+1u} 4.25 {e0c+1u+tr} 0.5
+ {e0c+4080n} 0.5 {e0c+4082n} 0 {e0c+5900n} 0 {e0c+5902n} 0.5
+ {e0d} 0.5 {e0d+tr} 2.375 {e0d+40n} 2.375 {e0d+40n+tr} 4.25
+ {e0d+4080n} 4.25 {e0d+4082n} 0 {e0d+5900n} 0 {e0d+5902n} 4.25)
.include streams/channel.sp
rvid vid_stream vin 200

* CHANNEL AND COLUMN
xdut vin near clk rst_n slot blank ibias vdd vddl 0 channel
xcol near far 0 column_load

* The solver's step is at most 5 ns; without the fourth argument ngspice holds it to the 1 ns
* print step. Error control at reltol sets the step wherever anything moves: against 1 ns, held
* levels moved by at most 2 uV, droop not at all and settling by 1 ns, and runs took 20 to 30 %
* less time (README, "CPU time per bench").
.tran 1n {e0d+5.9u} 0 5n
.control
set num_threads=1
save v(far) v(near) v(vin) v(xdut.h) v(xdut.xcore.a) v(xdut.phi1) v(xdut.phi2) v(xdut.phi3)
run

* Waveforms for the plot and the residue ledger: time vin h a near far phi1 phi2 phi3.
set wr_singlescale
wrdata channel.dat v(vin) v(xdut.h) v(xdut.xcore.a) v(near) v(far) v(xdut.phi1) v(xdut.phi2) v(xdut.phi3)

meas tran far4v25 avg v(far) from={e0b+5.6u} to={e0b+5.9u}
meas tran far0v5 avg v(far) from={e0c+5.6u} to={e0c+5.9u}
meas tran far2v375 avg v(far) from={e0d+5.6u} to={e0d+5.9u}
let err_4v25_mv = (far4v25 - 4.25)*1000
let err_0v5_mv = (far0v5 - 0.5)*1000
let err_2v375_mv = (far2v375 - 2.375)*1000
print err_4v25_mv
print err_0v5_mv
print err_2v375_mv
let error_mv = err_4v25_mv
print error_mv
let error_mv = err_0v5_mv
print error_mv
let error_mv = err_2v375_mv
print error_mv
.endc
.end
