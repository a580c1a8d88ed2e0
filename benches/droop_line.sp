* LINE TIMING
* One slot and one blank only; the clock stops once the switch sequence has ended. Step 6
* falls near te + 3.66 us, and the 50 us window opens 10 us later, once the column has settled.
.param tl=200u te=1.49u tr=2n tstop={te+4.49u}
.param topen={te+13.7u} tclose={te+63.7u}
.csparam topen={topen} tclose={tclose}

.include line_drive.sp

* CLOCK
vclk clk_run 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
vgate clk_gate 0 pwl(0 1 {tstop} 1 {tstop+1n} 0)
bclk clk_src 0 v=v(clk_run)*v(clk_gate)
rclk clk_src clk 50
* No capacitor on clk, whose only load here is the RTL view's input bridge. Behind 50 ohm a
* few fF is a sub-picosecond pole that moves no edge and took 40 % of the solver's timepoints.

* VIDEO
* One 40 ns pixel at the held level, then the video sits at the far end of the range.
vvid vid_src 0 pwl(0 {far} {te} {far} {te+tr} {held} {te+40n} {held} {te+40n+tr} {far})
rvid vid_src vin 200

* CHANNEL AND COLUMN
xdut vin near clk rst_n slot blank ibias vdd vddl 0 channel
xcol near far 0 column_load

* The solver's step is at most 5 ns; without the fourth argument ngspice holds it to the 1 ns
* print step. Error control at reltol sets the step wherever anything moves: against 1 ns, held
* levels moved by at most 2 uV, droop not at all and settling by 1 ns, and runs took 20 to 30 %
* less time (README, "CPU time per bench").
.tran 1n {tclose+0.1u} 0 5n
.control
set num_threads=1
save v(far)
run
set wr_singlescale
wrdata droop.dat v(far)
meas tran start avg v(far) from={topen-0.2u} to={topen}
meas tran end avg v(far) from={tclose-0.2u} to={tclose}
let droop_mv = abs(end - start)*1000
print droop_mv
.endc
