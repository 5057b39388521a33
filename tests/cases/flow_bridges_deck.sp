* bridges of a test deck
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay={vdd < 1.14 ? 1.0p : vdd < 1.26 ? 1.0p : 1.0p}
+ fall_delay={vdd < 1.14 ? 1.0p : vdd < 1.26 ? 1.0p : 1.0p})
.model seq_dec adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay={vdd < 1.14 ? 1.0p : vdd < 1.26 ? 1.0p : 1.0p}
+ fall_delay={vdd < 1.14 ? 1.0p : vdd < 1.26 ? 1.0p : 1.0p})
.model seq_ff d_buffer(rise_delay={vdd < 1.14 ? 1.0p : vdd < 1.26 ? 1.0p : 1.0p}
+ fall_delay={vdd < 1.14 ? 1.0p : vdd < 1.26 ? 1.0p : 1.0p} input_load=0)
.model seq_cand d_buffer(rise_delay={vdd < 1.14 ? 1.0p : vdd < 1.26 ? 1.0p : 1.0p}
+ fall_delay={vdd < 1.14 ? 1.0p : vdd < 1.26 ? 1.0p : 1.0p} input_load=0)
.model seq_out_ff dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise={vdd < 1.14 ? 1.0p : vdd < 1.26 ? 1.0p : 1.0p}
+ t_fall={vdd < 1.14 ? 1.0p : vdd < 1.26 ? 1.0p : 1.0p})
.model seq_out_mux dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise={vdd < 1.14 ? 1.0p : vdd < 1.26 ? 1.0p : 1.0p}
+ t_fall={vdd < 1.14 ? 1.0p : vdd < 1.26 ? 1.0p : 1.0p})
.model seq_rdy d_buffer(rise_delay={vdd < 1.14 ? 1.0p : vdd < 1.26 ? 1.0p : 1.0p}
+ fall_delay={vdd < 1.14 ? 1.0p : vdd < 1.26 ? 1.0p : 1.0p} input_load=0)
.model seq_out_rdy dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise={vdd < 1.14 ? 1.0p : vdd < 1.26 ? 1.0p : 1.0p}
+ t_fall={vdd < 1.14 ? 1.0p : vdd < 1.26 ? 1.0p : 1.0p})
