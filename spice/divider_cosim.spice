* Divider RTL in Icarus through d_cosim, for the loop runs
* Icarus takes a bus most significant bit first, so n_4 leads.
.subckt divider clk pd n_0 n_1 n_2 n_3 n_4 fb VDD VSS
aclk [clk pd n_4 n_3 n_2 n_1 n_0] [dclk dpd dn4 dn3 dn2 dn1 dn0] divider_in
adut [dclk dpd dn4 dn3 dn2 dn1 dn0] [dfb] divider_rtl
afb [dfb] [fb] divider_out
.model divider_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model divider_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
.model divider_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/divider_cosim.vvp"]
.ends divider
