* Jacaranda-Hold reset in step 4: switch overlap and the next line's held error
.include ../cells/channel.sp
.include seq_rtl_view.sp
.include column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* LINE TIMING
* e0 of line k lies at 1.49 us + k * 6 us. Line 0 primes the held level at 4.25 V, line 1
* samples 0.5 V and is reset 1.2 us into its step 4, and line 2 samples 2.375 V.
.param tl=6u te=1.49u tr=2n
.param e0a={te} e0b={te+tl} e0c={te+2*tl}
.param treset={e0b+1.4u} treset_end={e0b+1.6u}
.csparam e0b={e0b} e0c={e0c} vdd_level={vdd}

* SUPPLIES AND BIAS
vdd vdd 0 pwl(0 0 200n {vdd})
vddl vddl 0 pwl(0 0 200n {vddl})
ibias 0 ibias_src 10u
ribias ibias_src 0 10meg
rbias ibias_src ibias 1k

* RESET
* Power-up reset, then a 200 ns pulse during line 1's copy step, off the clock edges.
vrst rst_src 0 pwl(0 0 205n 0 205.2n {vddl} {treset} {vddl} {treset+0.2n} 0
+ {treset_end} 0 {treset_end+0.2n} {vddl})
rrst rst_src rst_n 50

* SLOT AND BLANK
vslot slot_src 0 pulse(0 {vddl} {te-19n} 0.2n 0.2n 19.8n {tl})
rslot slot_src slot 50
vblank blank_src 0 pulse(0 {vddl} {te+75n} 0.2n 0.2n 4u {tl})
rblank blank_src blank 50

* CLOCK
vclk clk_src 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50

* VIDEO
* Each pixel is 40 ns from e0 with its neighbours at the far end of the range.
vvid vid_src 0 pwl(0 0.5
+ {e0a} 0.5 {e0a+tr} 4.25 {e0a+40n} 4.25 {e0a+40n+tr} 0.5 {e0a+1u} 0.5 {e0a+1u+tr} 4.25
+ {e0b} 4.25 {e0b+tr} 0.5 {e0b+40n} 0.5 {e0b+40n+tr} 4.25 {e0b+1u} 4.25 {e0b+1u+tr} 0.5
+ {e0c} 0.5 {e0c+tr} 2.375 {e0c+40n} 2.375 {e0c+40n+tr} 4.25)
rvid vid_src vin 200

* CHANNEL AND COLUMN
xdut vin near clk rst_n slot blank ibias vdd vddl 0 channel
xcol near far 0 column_load

* The solver's step is at most 5 ns; without the fourth argument ngspice holds it to the 1 ns
* print step. Error control at reltol sets the step wherever anything moves: against 1 ns, held
* levels moved by at most 2 uV, droop not at all and settling by 1 ns, and runs took 20 to 30 %
* less time (README, "CPU time per bench").
.tran 1n {e0c+5.9u} 0 5n
.control
set num_threads=1
save v(far) v(xdut.h) v(xdut.phi2) v(xdut.phi2b) v(xdut.phi3) v(xdut.phi3b)
run

* SWITCH OVERLAP
* A switch counts as on while either gate has more than 1 V of drive.
let sw2_on = (v(xdut.phi2) gt 1) or (v(xdut.phi2b) lt vdd_level - 1)
let sw3_on = (v(xdut.phi3) gt 1) or (v(xdut.phi3b) lt vdd_level - 1)
let both_on = sw2_on and sw3_on
meas tran overlap_s integ both_on from=600n to={e0c+5.9u}
let overlap_ns = overlap_s*1e9
print overlap_ns

* NEXT LINE
meas tran far2v375 avg v(far) from={e0c+5.6u} to={e0c+5.9u}
let error_mv = (far2v375 - 2.375)*1000
print error_mv
.endc
.end
