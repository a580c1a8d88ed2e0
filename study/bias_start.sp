* Jacaranda-Hold bias lines from power-up, channel in hold with the clock running
.include ../cells/channel.sp
.include ../benches/seq_rtl_view.sp
.include ../benches/column_load.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND BIAS
* The reference current starts with the supplies, and --at tramp=... slows all three.
.param tramp=200n
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddl vddl 0 pwl(0 0 {tramp} {vddl})
ibias 0 ibias_src pwl(0 0 {tramp} 10u)
ribias ibias_src 0 10meg
rbias ibias_src ibias 1k

* LOGIC
vrst rst_src 0 pwl(0 0 {tramp+5n} 0 {tramp+5.2n} {vddl})
rrst rst_src rst_n 50
vclk clk_src 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50
vslot slot 0 0
vblank blank 0 0
vvid vid_src 0 2.375
rvid vid_src vin 200

* CHANNEL AND COLUMN
xdut vin near clk rst_n slot blank ibias vdd vddl 0 channel
xcol near far 0 column_load

.param tstop=20u
.csparam tstop={tstop}
.tran 1n {tstop} 0 5n
.control
set num_threads=1
save v(xdut.pb) v(xdut.nb) v(xdut.ncas) v(xdut.pcas) v(ibias) v(vdd) v(xdut.xbias.sd) @m.xdut.xbias.xmsp.msky130_fd_pr__pfet_g5v0d10v5[id]
run
set wr_singlescale
wrdata bias_start.dat v(xdut.pb) v(xdut.nb) v(xdut.ncas) v(xdut.pcas) v(ibias) v(xdut.xbias.sd)

* SETTLED VALUES
let tend = tstop - 1u
meas tran pb_end avg v(xdut.pb) from=$&tend to=$&tstop
meas tran nb_end avg v(xdut.nb) from=$&tend to=$&tstop
meas tran ncas_end avg v(xdut.ncas) from=$&tend to=$&tstop
meas tran pcas_end avg v(xdut.pcas) from=$&tend to=$&tstop

* DISTANCE FROM SETTLED
let times = vector(5)
let times[0] = 0.6u
let times[1] = 1.0u
let times[2] = 1.47u
let times[3] = 2.0u
let times[4] = 3.0u
let k = 0
while k < 5
  let t = times[k]
  meas tran pb_at find v(xdut.pb) at=$&t
  meas tran nb_at find v(xdut.nb) at=$&t
  meas tran ncas_at find v(xdut.ncas) at=$&t
  meas tran pcas_at find v(xdut.pcas) at=$&t
  let pb_mv = (pb_at - pb_end)*1000
  let nb_mv = (nb_at - nb_end)*1000
  let ncas_mv = (ncas_at - ncas_end)*1000
  let pcas_mv = (pcas_at - pcas_end)*1000
  echo "at $&t s: pb $&pb_at V $&pb_mv mV, nb $&nb_at V $&nb_mv mV, ncas $&ncas_mv mV, pcas $&pcas_mv mV"
  let k = k + 1
end

* START-UP PULL-DOWN
meas tran sd_end avg v(xdut.xbias.sd) from=$&tend to=$&tstop
meas tran pulldown_end avg @m.xdut.xbias.xmsp.msky130_fd_pr__pfet_g5v0d10v5[id] from=$&tend to=$&tstop
meas tran pulldown_peak max @m.xdut.xbias.xmsp.msky130_fd_pr__pfet_g5v0d10v5[id] from=0 to=$&tstop
print pb_end nb_end ncas_end pcas_end sd_end pulldown_end pulldown_peak
.endc
.end
