.subckt acc_core vin h fb out phi1 phi1b phi2 phi2b phi3 phi3b phi4 phi4b in1 in2 ip1 ip2 nb pb vdd vss
xsample vin a h out phi1 phi1b phi2 phi2b phi3 phi3b vdd vss sample_net
xinput h fb in1 in2 ip1 ip2 nb pb phi4 phi4b vdd vss buf_input

* ESTIMATED WIRE LOADS
ca a vss 20f $ estimated wire load, C1 top plate routing
ch h vss 20f $ estimated wire load, C2 top plate and follower gates
cfb fb vss 10f $ estimated wire load
.ends
