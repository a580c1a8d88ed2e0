* Jacaranda-Hold first line after power-up: held error at the first e0 that the reset rule allows
.include ../cells/channel.sp
.include seq_rtl_view.sp
.include column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* LINE TIMING
* Reset is released at 205.2 ns. The first slot that the rule allows rises at 1.451 us, 62.3
* clock periods later, for the rising edge at 1.47 us, which is e0.
.param level=0.5 neighbour={4.75-level}
.param tl=6u te=1.47u tr=2n
.param e0a={te}
.csparam e0a={e0a} level={level}

* SUPPLIES AND BIAS
* Supplies and the reference current rise together from 0, with nothing settled beforehand.
vdd vdd 0 pwl(0 0 200n {vdd})
vddl vddl 0 pwl(0 0 200n {vddl})
ibias 0 ibias_src pwl(0 0 200n 10u)
ribias ibias_src 0 10meg
rbias ibias_src ibias 1k

* RESET, SLOT AND BLANK
vrst rst_src 0 pwl(0 0 205n 0 205.2n {vddl})
rrst rst_src rst_n 50
vslot slot_src 0 pulse(0 {vddl} {te-19n} 0.2n 0.2n 19.8n {tl})
rslot slot_src slot 50
vblank blank_src 0 pulse(0 {vddl} {te+75n} 0.2n 0.2n 4u {tl})
rblank blank_src blank 50

* CLOCK
vclk clk_src 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50

* VIDEO
* The pixel sits between pixels at the far end of the range. From the first clock edge after
* blank to the end of the reading, vvid hands the line to vstream as in the channel bench.
vvid vid_src 0 pwl(0 {neighbour}
+ {e0a} {neighbour} {e0a+tr} {level} {e0a+40n} {level} {e0a+40n+tr} {neighbour}
+ {e0a+4080n} {neighbour} {e0a+4082n} 0 {e0a+5900n} 0 {e0a+5902n} {neighbour})
.include streams/first_line.sp
rvid vid_stream vin 200

* CHANNEL AND COLUMN
xdut vin near clk rst_n slot blank ibias vdd vddl 0 channel
xcol near far 0 column_load

.tran 1n {e0a+5.9u} 0 5n
.control
set num_threads=1
save v(far) v(xdut.pb) v(xdut.nb) v(xdut.xbias.sd)
run

* HELD ERROR
meas tran held avg v(far) from={e0a+5.6u} to={e0a+5.9u}
let error_mv = (held - level)*1000
print error_mv

* BIAS AT E0
* Distance of pb and nb at e0 from their values in the reading, where they have settled.
meas tran pb_e0 find v(xdut.pb) at={e0a}
meas tran nb_e0 find v(xdut.nb) at={e0a}
meas tran pb_settled avg v(xdut.pb) from={e0a+5.6u} to={e0a+5.9u}
meas tran nb_settled avg v(xdut.nb) from={e0a+5.6u} to={e0a+5.9u}
let pb_at_e0_mv = (pb_e0 - pb_settled)*1000
let nb_at_e0_mv = (nb_e0 - nb_settled)*1000
print pb_at_e0_mv
print nb_at_e0_mv

* START-UP PULL-DOWN
* xmsp's gate above its source in the reading, where more than about 1 V holds it off. Its
* current is left unsaved, because saving a device quantity made the run about 20 % slower.
let pulldown_gate = v(xdut.xbias.sd) - v(xdut.pb)
meas tran pulldown_off_v avg pulldown_gate from={e0a+5.6u} to={e0a+5.9u}
print pulldown_off_v
.endc
.end
