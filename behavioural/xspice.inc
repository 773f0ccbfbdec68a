* Shared XSPICE models of the behavioural view: every delay set to 1 ps (the default is 1 ns),
* thresholds at VDD/2 = 0.9 V, outputs to 0 / 1.8 V with 20 ps edges.
.model bh_adc adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1e-12 fall_delay=1e-12)
.model bh_adcd adc_bridge(in_low=-0.005 in_high=0.005 rise_delay=1e-12 fall_delay=1e-12)
.model bh_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20e-12 t_fall=20e-12)
.model bh_dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model bh_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model bh_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model bh_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model bh_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model bh_lo d_pulldown
.model bh_hi d_pullup
.model bh_sw sw(vt=0.9 vh=0.01 ron=100 roff=1e12)
