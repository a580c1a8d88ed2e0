.include sequencer_rtl.sp

.subckt sequencer clk rst_n slot blank s1 s2 s3 s4 s1n s2n s3n s4n vddl vss
xrtl clk rst_n slot blank s1 s2 s3 s4 s1n s2n s3n s4n sequencer_rtl
.ends
