* Jacaranda-Hold channel: held level on a uniform field, each level after 0.5 V, after itself and after 4.25 V
.include ../cells/channel.sp
.include seq_rtl_view.sp
.include column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* LINE TIMING
* e0 of line k lies at 1.49 us + k * 6 us on a rising clock edge. Line 0 primes the held level
* at 4.25 V; lines 1 to 8 hold 0.5, 0.5, 4.25, 4.25, 2.375, 2.375, 0.5 and 2.375 V and are
* measured.
.param tl=6u te=1.49u tr=2n
.param e0a={te} e0b={te+tl} e0c={te+2*tl} e0d={te+3*tl} e0e={te+4*tl} e0f={te+5*tl} e0g={te+6*tl}
.param e0h={te+7*tl} e0i={te+8*tl}
.csparam e0b={e0b} e0c={e0c} e0d={e0d} e0e={e0e} e0f={e0f} e0g={e0g} e0h={e0h} e0i={e0i}

.include line_drive.sp

* CLOCK
* Rising edges fall on 10 ns + k * 20 ns, so every line's e0 is a rising edge.
vclk clk_src 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50

* VIDEO
* The line, pixel and neighbours, sits at the line's level, which steps 80 ns before e0, after
* the previous line's reading has ended. From the first clock edge after blank to the end of
* the reading, vvid hands the line to vstream, a seeded pixel stream in series with it. vvid
* falls to 0 V as vstream rises, on the same time expressions, so that the two make one 2 ns
* edge.
.param tv=80n
vvid vid_src 0 pwl(0 4.25
+ {e0a+4080n} 4.25 {e0a+4082n} 0 {e0a+5900n} 0 {e0a+5902n} 4.25
+ {e0b-tv} 4.25 {e0b-tv+tr} 0.5
+ {e0b+4080n} 0.5 {e0b+4082n} 0 {e0b+5900n} 0 {e0b+5902n} 0.5
+ {e0c+4080n} 0.5 {e0c+4082n} 0 {e0c+5900n} 0 {e0c+5902n} 0.5
+ {e0d-tv} 0.5 {e0d-tv+tr} 4.25
+ {e0d+4080n} 4.25 {e0d+4082n} 0 {e0d+5900n} 0 {e0d+5902n} 4.25
+ {e0e+4080n} 4.25 {e0e+4082n} 0 {e0e+5900n} 0 {e0e+5902n} 4.25
+ {e0f-tv} 4.25 {e0f-tv+tr} 2.375
+ {e0f+4080n} 2.375 {e0f+4082n} 0 {e0f+5900n} 0 {e0f+5902n} 2.375
+ {e0g+4080n} 2.375 {e0g+4082n} 0 {e0g+5900n} 0 {e0g+5902n} 2.375
+ {e0h-tv} 2.375 {e0h-tv+tr} 0.5
+ {e0h+4080n} 0.5 {e0h+4082n} 0 {e0h+5900n} 0 {e0h+5902n} 0.5
+ {e0i-tv} 0.5 {e0i-tv+tr} 2.375
+ {e0i+4080n} 2.375 {e0i+4082n} 0 {e0i+5900n} 0 {e0i+5902n} 2.375)
.include streams/uniform.sp
rvid vid_stream vin 200

* CHANNEL AND COLUMN
xdut vin near clk rst_n slot blank ibias vdd vddl 0 channel
xcol near far 0 column_load

* The solver's step is at most 5 ns; without the fourth argument ngspice holds it to the 1 ns
* print step. Error control at reltol sets the step wherever anything moves: against 1 ns, held
* levels moved by at most 2 uV, droop not at all and settling by 1 ns, and runs took 20 to 30 %
* less time (README, "CPU time per bench").
.tran 1n {e0i+5.9u} 0 5n
.control
set num_threads=1
save v(far)
run

* HELD ERRORS
* uniform.dat holds a row a measured line: its level and the level of the line before, in V, and
* its held error in mV. tools/uniform_history.py takes the figures from it. The errors are averaged
* as waves, since meas keeps 7 digits and echo 6.
let error_0v5 = (v(far) - 0.5)*1000
let error_4v25 = (v(far) - 4.25)*1000
let error_2v375 = (v(far) - 2.375)*1000
meas tran error_b avg error_0v5 from={e0b+5.6u} to={e0b+5.9u}
echo "0.5 4.25 $&error_b" >> uniform.dat
meas tran error_c avg error_0v5 from={e0c+5.6u} to={e0c+5.9u}
echo "0.5 0.5 $&error_c" >> uniform.dat
meas tran error_d avg error_4v25 from={e0d+5.6u} to={e0d+5.9u}
echo "4.25 0.5 $&error_d" >> uniform.dat
meas tran error_e avg error_4v25 from={e0e+5.6u} to={e0e+5.9u}
echo "4.25 4.25 $&error_e" >> uniform.dat
meas tran error_f avg error_2v375 from={e0f+5.6u} to={e0f+5.9u}
echo "2.375 4.25 $&error_f" >> uniform.dat
meas tran error_g avg error_2v375 from={e0g+5.6u} to={e0g+5.9u}
echo "2.375 2.375 $&error_g" >> uniform.dat
meas tran error_h avg error_0v5 from={e0h+5.6u} to={e0h+5.9u}
echo "0.5 2.375 $&error_h" >> uniform.dat
meas tran error_i avg error_2v375 from={e0i+5.6u} to={e0i+5.9u}
echo "2.375 0.5 $&error_i" >> uniform.dat
.endc
.end
