.include ../build/rtl/sequencer_cells.sp

.subckt sequencer clk rst_n slot blank s1 s2 s3 s4 s1n s2n s3n s4n vddl vss
xcells clk rst_n slot blank s1 s2 s3 s4 s1n s2n s3n s4n vddl vss sequencer_cells
.ends
