* Stand-in digital models
.model standin_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model standin_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=40p t_fall=40p)
.model standin_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model standin_inv d_inverter(rise_delay=1p fall_delay=1p)
.model standin_and d_and(rise_delay=1p fall_delay=1p)
.model standin_xor d_xor(rise_delay=1p fall_delay=1p)
