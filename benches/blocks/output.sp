* Jacaranda-Hold block run: the buffer's slew and settling at the far end of the column

.include drive.sp

* PHASES
* Every switch open and the boost off.
vs1 s1_src 0 0
vs1n s1n_src 0 {vddl}
vs2 s2_src 0 0
vs2n s2n_src 0 {vddl}
vs3 s3_src 0 0
vs3n s3n_src 0 {vddl}
vs4 s4_src 0 0
vs4n s4n_src 0 {vddl}

* STEP
* 0.5 to 4.25 V and back on h, with 1 ns edges through 1 kohm.
vstep step 0 pwl(0 0.5 0.2u 0.5 0.201u 4.25 3u 4.25 3.001u 0.5)
rstep step h 1k
vvin vin_src 0 2.375
rvid vin_src vin 200

* CORE, BUFFER AND COLUMN
xcore vin h out out phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b in1 in2 ip1 ip2 nb pb vdd 0 acc_core
xout in1 in2 ip1 ip2 out nb pb ncas pcas vdd 0 buf_output
xcol out far 0 column_load

.tran 1n 6u 0 5n
.control
set num_threads=1
save v(far)
run

* SLEW, 20 TO 80 %
meas tran rise20 when v(far)=1.25 rise=1
meas tran rise80 when v(far)=3.5 rise=1
meas tran fall20 when v(far)=3.5 fall=1
meas tran fall80 when v(far)=1.25 fall=1
let slew_rise_v_per_s = 2.25/(rise80 - rise20)
let slew_fall_v_per_s = 2.25/(fall80 - fall20)
print slew_rise_v_per_s slew_fall_v_per_s

* SETTLING, 90 TO 99 % OF THE STEP
meas tran rise90 when v(far)=3.875 rise=1
meas tran rise99 when v(far)=4.2125 rise=1
meas tran fall90 when v(far)=0.875 fall=1
meas tran fall99 when v(far)=0.5375 fall=1
let tau_rise_s = (rise99 - rise90)/ln(10)
let tau_fall_s = (fall99 - fall90)/ln(10)
print tau_rise_s tau_fall_s
.endc
