* Jacaranda-Hold SW1 leakage into a across the hold, as drawn and as in the schematic
* SW1 is off (phi1 low, phi1b at vdd) with 3.75 V across it. Each arrangement has its own a
* and a source that holds it, and the current into a is printed in pA, positive when it
* charges a up.

* LOW HELD LEVEL, VIDEO HIGH
vvin_low vin_low 0 4.25
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vvdd vdd 0 {vdd}

* schematic: one device each
va_low_sch a_low_sch 0 0.5
xn_low_sch vin_low phi1 a_low_sch 0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp_low_sch vin_low phi1b a_low_sch vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* earlier layout, as extracted: four N and eight P fingers of 10 um
va_low_10 a_low_10 0 0.5
xp_low_10_0 a_low_10 phi1b vin_low vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.35 pd=10.47 as=2.35 ps=10.47 w=10 l=0.5
xp_low_10_1 vin_low phi1b a_low_10 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.35 pd=10.47 as=2.35 ps=10.47 w=10 l=0.5
xp_low_10_2 a_low_10 phi1b vin_low vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.35 pd=10.47 as=2.35 ps=10.47 w=10 l=0.5
xn_low_10_3 a_low_10 phi1 vin_low 0 sky130_fd_pr__nfet_g5v0d10v5 ad=2.35 pd=10.47 as=2.35 ps=10.47 w=10 l=0.5
xp_low_10_4 vin_low phi1b a_low_10 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=4.2 pd=20.84 as=2.35 ps=10.47 w=10 l=0.5
xp_low_10_5 a_low_10 phi1b vin_low vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.35 pd=10.47 as=2.35 ps=10.47 w=10 l=0.5
xp_low_10_6 a_low_10 phi1b vin_low vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.35 pd=10.47 as=4.2 ps=20.84 w=10 l=0.5
xp_low_10_7 vin_low phi1b a_low_10 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.35 pd=10.47 as=2.35 ps=10.47 w=10 l=0.5
xn_low_10_8 vin_low phi1 a_low_10 0 sky130_fd_pr__nfet_g5v0d10v5 ad=2.35 pd=10.47 as=2.35 ps=10.47 w=10 l=0.5
xn_low_10_9 a_low_10 phi1 vin_low 0 sky130_fd_pr__nfet_g5v0d10v5 ad=2.35 pd=10.47 as=4.2 ps=20.84 w=10 l=0.5
xn_low_10_10 vin_low phi1 a_low_10 0 sky130_fd_pr__nfet_g5v0d10v5 ad=4.2 pd=20.84 as=2.35 ps=10.47 w=10 l=0.5
xp_low_10_11 vin_low phi1b a_low_10 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.35 pd=10.47 as=2.35 ps=10.47 w=10 l=0.5

* layout now, as extracted: two N fingers of 20 um and two P fingers of 40 um
va_low_2 a_low_2 0 0.5
xn_low_2_0 a_low_2 phi1 vin_low 0 sky130_fd_pr__nfet_g5v0d10v5 ad=4.7 pd=20.47 as=8.4 ps=40.84 w=20 l=0.5
xp_low_2_1 vin_low phi1b a_low_2 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=16.8 pd=80.84 as=9.4 ps=40.47 w=40 l=0.5
xn_low_2_2 vin_low phi1 a_low_2 0 sky130_fd_pr__nfet_g5v0d10v5 ad=8.4 pd=40.84 as=4.7 ps=20.47 w=20 l=0.5
xp_low_2_3 a_low_2 phi1b vin_low vdd sky130_fd_pr__pfet_g5v0d10v5 ad=9.4 pd=40.47 as=16.8 ps=80.84 w=40 l=0.5

* HIGH HELD LEVEL, VIDEO LOW
vvin_high vin_high 0 0.5

va_high_sch a_high_sch 0 4.25
xn_high_sch vin_high phi1 a_high_sch 0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp_high_sch vin_high phi1b a_high_sch vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

va_high_10 a_high_10 0 4.25
xp_high_10_0 a_high_10 phi1b vin_high vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.35 pd=10.47 as=2.35 ps=10.47 w=10 l=0.5
xp_high_10_1 vin_high phi1b a_high_10 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.35 pd=10.47 as=2.35 ps=10.47 w=10 l=0.5
xp_high_10_2 a_high_10 phi1b vin_high vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.35 pd=10.47 as=2.35 ps=10.47 w=10 l=0.5
xn_high_10_3 a_high_10 phi1 vin_high 0 sky130_fd_pr__nfet_g5v0d10v5 ad=2.35 pd=10.47 as=2.35 ps=10.47 w=10 l=0.5
xp_high_10_4 vin_high phi1b a_high_10 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=4.2 pd=20.84 as=2.35 ps=10.47 w=10 l=0.5
xp_high_10_5 a_high_10 phi1b vin_high vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.35 pd=10.47 as=2.35 ps=10.47 w=10 l=0.5
xp_high_10_6 a_high_10 phi1b vin_high vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.35 pd=10.47 as=4.2 ps=20.84 w=10 l=0.5
xp_high_10_7 vin_high phi1b a_high_10 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.35 pd=10.47 as=2.35 ps=10.47 w=10 l=0.5
xn_high_10_8 vin_high phi1 a_high_10 0 sky130_fd_pr__nfet_g5v0d10v5 ad=2.35 pd=10.47 as=2.35 ps=10.47 w=10 l=0.5
xn_high_10_9 a_high_10 phi1 vin_high 0 sky130_fd_pr__nfet_g5v0d10v5 ad=2.35 pd=10.47 as=4.2 ps=20.84 w=10 l=0.5
xn_high_10_10 vin_high phi1 a_high_10 0 sky130_fd_pr__nfet_g5v0d10v5 ad=4.2 pd=20.84 as=2.35 ps=10.47 w=10 l=0.5
xp_high_10_11 vin_high phi1b a_high_10 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.35 pd=10.47 as=2.35 ps=10.47 w=10 l=0.5

va_high_2 a_high_2 0 4.25
xn_high_2_0 a_high_2 phi1 vin_high 0 sky130_fd_pr__nfet_g5v0d10v5 ad=4.7 pd=20.47 as=8.4 ps=40.84 w=20 l=0.5
xp_high_2_1 vin_high phi1b a_high_2 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=16.8 pd=80.84 as=9.4 ps=40.47 w=40 l=0.5
xn_high_2_2 vin_high phi1 a_high_2 0 sky130_fd_pr__nfet_g5v0d10v5 ad=8.4 pd=40.84 as=4.7 ps=20.47 w=20 l=0.5
xp_high_2_3 a_high_2 phi1b vin_high vdd sky130_fd_pr__pfet_g5v0d10v5 ad=9.4 pd=40.47 as=16.8 ps=80.84 w=40 l=0.5

.op
.control
run
let low_sch_pa = i(va_low_sch)*1e12
let low_10_pa = i(va_low_10)*1e12
let low_2_pa = i(va_low_2)*1e12
let high_sch_pa = i(va_high_sch)*1e12
let high_10_pa = i(va_high_10)*1e12
let high_2_pa = i(va_high_2)*1e12
print low_sch_pa low_10_pa low_2_pa high_sch_pa high_10_pa high_2_pa
.endc
.end
