* Jacaranda-Hold SW1 leakage into a, as in sw1_leak with gmin at 1e-15 S
* ngspice puts gmin across every junction, which adds about 5 pA for each SW1 instance on a.
.option gmin=1e-15
.include sw1_leak.sp
