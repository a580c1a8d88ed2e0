.subckt phase_gen s1 s1n s2 s2n s3 s3n s4 s4n phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b islow vdd vss

* LEVEL SHIFTERS
xshift1 s1 s1n shift1 shift1_b vdd vss level_shift
xshift2 s2 s2n shift2 shift2_b vdd vss level_shift
xshift3 s3 s3n shift3 shift3_b vdd vss level_shift
xshift4 s4 s4n shift4 shift4_b vdd vss level_shift

* DRIVERS
xdrive1 shift1 shift1_b phi1 phi1b vdd vss phase_drv
xdrive2 shift2 shift2_b phi2 phi2b vdd vss phase_drv
xdrive3 shift3 shift3_b phi3 phi3b islow vdd vss phase_drv_slow
xdrive4 shift4 shift4_b phi4 phi4b vdd vss phase_drv
.ends phase_gen
