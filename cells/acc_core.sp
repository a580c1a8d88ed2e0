.subckt acc_core vin h fb out phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b in1 in2 ip1 ip2 nb pb vdd vss
xsample vin a h out phi1 phi1b phi2 phi2b phi3 phi3b vdd vss sample_net
xinput h fb in1 in2 ip1 ip2 nb pb phi4 phi4b vdd vss buf_input
.ends
