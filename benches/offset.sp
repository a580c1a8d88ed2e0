* Jacaranda-Hold output offset: one 2.375 V line after power-up, on settled bias lines
.include ../cells/channel.sp
.include seq_rtl_view.sp
.include column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* LINE TIMING
* e0 is 26 clock periods after the first that the reset rule allows, so that the line is read
* on settled bias lines. The first line itself is the first_line bench's.
.param tl=6u te=1.99u tr=2n
.csparam te={te}

.include line_drive.sp

* CLOCK
* Rising edges fall on 10 ns + k * 20 ns, so every line's e0 is a rising edge.
vclk clk_src 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50
* No capacitor on clk, whose only load here is the RTL view's input bridge. Behind 50 ohm a
* few fF is a sub-picosecond pole that moves no edge and took 40 % of the solver's timepoints.

* VIDEO
vvid vid_src 0 pwl(0 0.5 {te} 0.5 {te+tr} 2.375 {te+40n} 2.375 {te+40n+tr} 4.25)
rvid vid_src vin 200

* CHANNEL AND COLUMN
xdut vin near clk rst_n slot blank ibias vdd vddl 0 channel
xcol near far 0 column_load

* The solver's step is at most 5 ns; without the fourth argument ngspice holds it to the 1 ns
* print step. Error control at reltol sets the step wherever anything moves: against 1 ns, held
* levels moved by at most 2 uV, droop not at all and settling by 1 ns, and runs took 20 to 30 %
* less time (README, "CPU time per bench").
.tran 1n {te+5.9u} 0 5n
.control
set num_threads=1
save v(far) v(xdut.pb) v(xdut.nb)
run
meas tran held avg v(far) from={te+5.6u} to={te+5.9u}
let offset_mv = (held - 2.375)*1000
print offset_mv

* BIAS AT E0
* Distance of pb and nb at e0 from their values in the reading
meas tran pb_e0 find v(xdut.pb) at={te}
meas tran nb_e0 find v(xdut.nb) at={te}
meas tran pb_settled avg v(xdut.pb) from={te+5.6u} to={te+5.9u}
meas tran nb_settled avg v(xdut.nb) from={te+5.6u} to={te+5.9u}
let pb_at_e0_mv = (pb_e0 - pb_settled)*1000
let nb_at_e0_mv = (nb_e0 - nb_settled)*1000
print pb_at_e0_mv
print nb_at_e0_mv
.endc
.end
