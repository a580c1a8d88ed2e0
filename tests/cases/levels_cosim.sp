* Jacaranda-Hold sequencer co-simulation alone: reset, the drain count, SW2 closing
.include ../../benches/seq_rtl_view.sp

vclk clk_src 0 pulse(0 {vddl} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 205n 0 205.2n {vddl})
rrst rst_src rst_n 50
vslot slot 0 0
vblank blank 0 0
xseq clk rst_n slot blank s1 s2 s3 s4 s1n s2n s3n s4n vddl 0 sequencer
vddl vddl 0 {vddl}
rs1 s1 0 1meg
rs2 s2 0 1meg
rs2n s2n 0 1meg

* SW2 closes 62 clock periods after reset is released, near 1.44 us.
.tran 1n 1.6u
.control
set num_threads=1
run
meas tran s2_early_v find v(s2) at=1.2u
meas tran s2_late_v find v(s2) at=1.55u
meas tran s2n_late_v find v(s2n) at=1.55u
.endc
