* Jacaranda-Hold held level: capacitance at h and the buffer's output noise into the column
.include ../benches/column_load.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias 0 ibias_src 10u
ribias ibias_src 0 10meg
rbias ibias_src ibias 1k
xslow islow islow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands in for the slow driver's diode

* SWITCH GATES
* Start in the sample state of step 2: SW1 on, SW2 and SW3 off.
vphi1 phi1 0 {vdd}
vphi1b phi1b 0 0
vphi2 phi2 0 0
vphi2b phi2b 0 {vdd}
vphi3 phi3 0 0
vphi3b phi3b 0 {vdd}
vphi4 phi4 0 0
vphi4b phi4b 0 {vdd}

* INPUT AND HELD LEVEL
* h floats once SW2 is off. A noiseless 1 Gohm resistor to the held level sets its DC level and
* adds only a real part to the admittance that the capacitance is read from.
.csparam supply={vdd}
vvid vid 0 2.375
rvid vid vin 200
vref ref 0 dc 2.375 ac 0
rhold ref h 1g noisy=0
ih 0 h dc 0 ac 0

* CHANNEL CORE AND COLUMN
xcore vin h out out phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b in1 in2 ip1 ip2 nb pb vdd 0 acc_core
xout in1 in2 ip1 ip2 out nb pb ncas pcas vdd 0 buf_output
xbias ibias nb pb ncas pcas islow vdd 0 bias_mirror
xcol out far 0 column_load

.control
set num_threads=1

* CAPACITANCE AT H
* Read from 1 A of AC into h, first with SW2 off (C2 and the buffer's input), then in the hold
* with SW1 off and SW2 on (C1 joined). The estimate takes both at 1 MHz.
alter ih acmag = 1
ac dec 1 10k 100meg
let c_open_ff = imag(1/v(h))/(2*pi*frequency)*1e15
print c_open_ff
let c2_ff = real(c_open_ff[2])
print c2_ff
destroy all

alter vphi1 dc = 0
alter vphi1b dc = $&supply
alter vphi2 dc = $&supply
alter vphi2b dc = 0
ac dec 1 10k 100meg
let c_hold_ff = imag(1/v(h))/(2*pi*frequency)*1e15
print c_hold_ff
let c_merged_ff = real(c_hold_ff[2])
print c_merged_ff
destroy all
alter ih acmag = 0

* NOISE AT THE FAR END IN THE HOLD
* SW2's NMOS is fully on in the hold, and the kit gives such a device too little or negative
* thermal noise. The hold is therefore run twice: as it is, for the record, and with SW2 open,
* which leaves h on C2 alone and no on-switch in the path. The second run is the one used.
set wr_singlescale
set wr_vecnames
alter vref acmag = 1
noise v(far) vref dec 20 1 1g 1
setplot noise1
wrdata noise_hold_far.dat all
setplot noise2
let hold_total_uv = onoise_total*1e6
print hold_total_uv
destroy all

alter vphi2 dc = 0
alter vphi2b dc = $&supply
noise v(far) vref dec 20 1 1g 1
setplot noise1
wrdata noise_far.dat all
setplot noise2
let far_total_uv = onoise_total*1e6
print far_total_uv
destroy all

* NOISE COPIED ONTO C1
* Step 4's state, SW3 on. SW3's NMOS is fully on as well, so the noise at a from .noise is
* written for the record only. The buffer's noise at out is taken through the transfer from out
* to a instead, and SW3's own sampled noise is kT/C1 in the estimate.
alter vphi3 dc = $&supply
alter vphi3b dc = 0
noise v(xcore.a) vref dec 20 1 1g 1
setplot noise1
wrdata noise_copy_record.dat all
destroy all
ac dec 20 1 1g
let copy_gain = mag(v(xcore.a)/v(out))
wrdata copy_gain.dat copy_gain
destroy all
noise v(out) vref dec 20 1 1g 1
setplot noise1
wrdata noise_out.dat onoise_spectrum
setplot noise2
let out_total_uv = onoise_total*1e6
print out_total_uv
.endc
.end
