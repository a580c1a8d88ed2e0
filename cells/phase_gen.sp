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

* ESTIMATED WIRE LOADS
cphi1 phi1 vss 20f $ estimated wire load, to SW1 in sample_net, about 150 um plus the gate strap along its 40 um
cphi1b phi1b vss 25f $ estimated wire load, to SW1 in sample_net, about 150 um plus the gate strap along its 80 um
cphi2 phi2 vss 15f $ estimated wire load, to SW2 in sample_net, about 150 um
cphi2b phi2b vss 15f $ estimated wire load, to SW2 in sample_net, about 150 um
cphi3 phi3 vss 15f $ estimated wire load, to SW3 in sample_net, about 150 um
cphi3b phi3b vss 15f $ estimated wire load, to SW3 in sample_net, about 150 um
cphi4 phi4 vss 25f $ estimated wire load, to the follower boost in buf_input, about 250 um
cphi4b phi4b vss 25f $ estimated wire load, to the follower boost in buf_input, about 250 um
.ends phase_gen
