Buffer start-up from power-up and large steps into the column load
.include ../../cells/buf_input.sp

.include ../column_load.sp

* SUPPLY RAMP AND INPUT STEPS
vdd vdd 0 pwl(0 0 1u {vdd})
vh hsrc 0 pwl(0 0.5 10u 0.5 10.002u 4.25 20u 4.25 20.002u 0.5)
rh hsrc h 200
chold h 0 4p $ hold capacitance C1 plus C2
ibias vdd ibias 10u
rbias vdd ibias 100meg
vphi4 phi4 0 0
vphi4b phi4b 0 pwl(0 0 1u {vdd})
xslow islow islow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

xin h out in1 in2 ip1 ip2 nb pb phi4 phi4b vdd 0 buf_input
xout in1 in2 ip1 ip2 out nb pb ncas pcas vdd 0 buf_output
xbias ibias nb pb ncas pcas islow vdd 0 bias_mirror
xline out far 0 column_load

.control
set num_threads=1
save out far h v(vdd) i(vdd) @m.xout.xmno.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 5n 30u 0 20n
let idd = -i(vdd)
let iq = @m.xout.xmno.msky130_fd_pr__nfet_g5v0d10v5[id]
meas tran idle_a avg idd from=8u to=9.9u
meas tran iq_a avg iq from=8u to=9.9u
let idle_ua = idle_a*1e6
let iq_ua = iq_a*1e6
meas tran t_rise_lo when v(far)=1.25 rise=1 from=10u
meas tran t_rise_hi when v(far)=3.5 rise=1 from=10u
meas tran t_fall_hi when v(far)=3.5 fall=1 from=20u
meas tran t_fall_lo when v(far)=1.25 fall=1 from=20u
let slew_rise_v_per_us = 2.25/(t_rise_hi - t_rise_lo)/1e6
let slew_fall_v_per_us = 2.25/(t_fall_lo - t_fall_hi)/1e6
meas tran far_hi find v(far) at=19.9u
meas tran far_lo find v(far) at=29.9u
meas tran settle_rise_end when v(far)=4.245 rise=last from=10u to=20u
meas tran settle_fall_end when v(far)=0.505 fall=last from=20u to=30u
let settle_rise_us = (settle_rise_end - 10u)*1e6
let settle_fall_us = (settle_fall_end - 20u)*1e6
print idle_ua iq_ua slew_rise_v_per_us slew_fall_v_per_us settle_rise_us settle_fall_us far_hi far_lo
.endc
.end
