* Jacaranda-Hold levels: nine levels from 0.5 to 4.25 V in alternating order
.include ../cells/channel.sp
.include seq_rtl_view.sp
.include column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* LINE TIMING
* Line 0 primes the held level at 4.25 V; lines 1 to 9 are measured.
.param tl=6u te=1.49u tr=2n
.param e0={te+0*tl} e1={te+1*tl} e2={te+2*tl} e3={te+3*tl} e4={te+4*tl} e5={te+5*tl} e6={te+6*tl} e7={te+7*tl} e8={te+8*tl} e9={te+9*tl}
.csparam e1={e1} e2={e2} e3={e3} e4={e4} e5={e5} e6={e6} e7={e7} e8={e8} e9={e9}

.include line_drive.sp

* CLOCK
* Rising edges fall on 10 ns + k * 20 ns, so every line's e0 is a rising edge.
vclk clk_src 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50
* No capacitor on clk, whose only load here is the RTL view's input bridge. Behind 50 ohm a
* few fF is a sub-picosecond pole that moves no edge and took 40 % of the solver's timepoints.

* VIDEO
* Each pixel's neighbours sit at the far end of the range from it. From the first clock edge
* after blank to the end of the reading, vvid hands the line to vstream, a seeded pixel stream in
* series with it. vvid falls to 0 V as vstream rises, on the same time expressions, so that the
* two make one 2 ns edge.
vvid vid_src 0 pwl(0 0.5
+ {e0} 0.5 {e0+tr} 4.25 {e0+40n} 4.25 {e0+40n+tr} 0.5 {e0+1u} 0.5 {e0+1u+tr} 4.25
+ {e0+4080n} 4.25 {e0+4082n} 0 {e0+5900n} 0 {e0+5902n} 4.25
+ {e1} 4.25 {e1+tr} 0.5 {e1+40n} 0.5 {e1+40n+tr} 4.25 {e1+1u} 4.25 {e1+1u+tr} 0.5
+ {e1+4080n} 0.5 {e1+4082n} 0 {e1+5900n} 0 {e1+5902n} 0.5
+ {e2} 0.5 {e2+tr} 4.25 {e2+40n} 4.25 {e2+40n+tr} 0.5 {e2+1u} 0.5 {e2+1u+tr} 4.25
+ {e2+4080n} 4.25 {e2+4082n} 0 {e2+5900n} 0 {e2+5902n} 4.25
+ {e3} 4.25 {e3+tr} 0.96875 {e3+40n} 0.96875 {e3+40n+tr} 4.25 {e3+1u} 4.25 {e3+1u+tr} 0.5
+ {e3+4080n} 0.5 {e3+4082n} 0 {e3+5900n} 0 {e3+5902n} 0.5
+ {e4} 0.5 {e4+tr} 3.78125 {e4+40n} 3.78125 {e4+40n+tr} 0.5 {e4+1u} 0.5 {e4+1u+tr} 4.25
+ {e4+4080n} 4.25 {e4+4082n} 0 {e4+5900n} 0 {e4+5902n} 4.25
+ {e5} 4.25 {e5+tr} 1.4375 {e5+40n} 1.4375 {e5+40n+tr} 4.25 {e5+1u} 4.25 {e5+1u+tr} 0.5
+ {e5+4080n} 0.5 {e5+4082n} 0 {e5+5900n} 0 {e5+5902n} 0.5
+ {e6} 0.5 {e6+tr} 3.3125 {e6+40n} 3.3125 {e6+40n+tr} 0.5 {e6+1u} 0.5 {e6+1u+tr} 4.25
+ {e6+4080n} 4.25 {e6+4082n} 0 {e6+5900n} 0 {e6+5902n} 4.25
+ {e7} 4.25 {e7+tr} 1.90625 {e7+40n} 1.90625 {e7+40n+tr} 4.25 {e7+1u} 4.25 {e7+1u+tr} 0.5
+ {e7+4080n} 0.5 {e7+4082n} 0 {e7+5900n} 0 {e7+5902n} 0.5
+ {e8} 0.5 {e8+tr} 2.84375 {e8+40n} 2.84375 {e8+40n+tr} 0.5 {e8+1u} 0.5 {e8+1u+tr} 0.5
+ {e8+4080n} 0.5 {e8+4082n} 0 {e8+5900n} 0 {e8+5902n} 0.5
+ {e9} 0.5 {e9+tr} 2.375 {e9+40n} 2.375 {e9+40n+tr} 4.25 {e9+1u} 4.25 {e9+1u+tr} 4.25
+ {e9+4080n} 4.25 {e9+4082n} 0 {e9+5900n} 0 {e9+5902n} 4.25)
.include streams/levels.sp
rvid vid_stream vin 200

* CHANNEL AND COLUMN
xdut vin near clk rst_n slot blank ibias vdd vddl 0 channel
xcol near far 0 column_load

* The solver's step is at most 5 ns; without the fourth argument ngspice holds it to the 1 ns
* print step. Error control at reltol sets the step wherever anything moves: against 1 ns, held
* levels moved by at most 2 uV, droop not at all and settling by 1 ns, and runs took 20 to 30 %
* less time (README, "CPU time per bench").
.tran 1n {e9+5.9u} 0 5n
.control
set num_threads=1
save v(far)
run
meas tran held1 avg v(far) from={e1+5.6u} to={e1+5.9u}
echo "0.5 $&held1" >> levels.dat
meas tran held2 avg v(far) from={e2+5.6u} to={e2+5.9u}
echo "4.25 $&held2" >> levels.dat
meas tran held3 avg v(far) from={e3+5.6u} to={e3+5.9u}
echo "0.96875 $&held3" >> levels.dat
meas tran held4 avg v(far) from={e4+5.6u} to={e4+5.9u}
echo "3.78125 $&held4" >> levels.dat
meas tran held5 avg v(far) from={e5+5.6u} to={e5+5.9u}
echo "1.4375 $&held5" >> levels.dat
meas tran held6 avg v(far) from={e6+5.6u} to={e6+5.9u}
echo "3.3125 $&held6" >> levels.dat
meas tran held7 avg v(far) from={e7+5.6u} to={e7+5.9u}
echo "1.90625 $&held7" >> levels.dat
meas tran held8 avg v(far) from={e8+5.6u} to={e8+5.9u}
echo "2.84375 $&held8" >> levels.dat
meas tran held9 avg v(far) from={e9+5.6u} to={e9+5.9u}
echo "2.375 $&held9" >> levels.dat
.endc
.end
