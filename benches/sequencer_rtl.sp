.subckt sequencer_rtl clk rst_n slot blank s1 s2 s3 s4 s1n s2n s3n s4n

* INPUT BRIDGES
aseq_in [clk rst_n slot blank] [clk_d rst_n_d slot_d blank_d] sequencer_rtl_in
.model sequencer_rtl_in adc_bridge (in_low={0.5*vddl} in_high={0.5*vddl}
+ rise_delay=10p fall_delay=10p)

* RTL
aseq [clk_d rst_n_d slot_d blank_d] [s1_d s2_d s3_d s4_d s1n_d s2n_d s3n_d s4n_d]
+ sequencer_rtl_vvp
.model sequencer_rtl_vvp d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
+ delay=10p)

* OUTPUT BRIDGES
* These outputs are ideal sources. Each must drive a kit buffer cell, never
* an analog block.
aseq_out [s1_d s2_d s3_d s4_d s1n_d s2n_d s3n_d s4n_d] [s1 s2 s3 s4 s1n s2n s3n s4n]
+ sequencer_rtl_out
.model sequencer_rtl_out dac_bridge (out_low=0 out_high={vddl} out_undef={0.5*vddl}
+ t_rise=100p t_fall=100p)

.ends sequencer_rtl
