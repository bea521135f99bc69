* divider stand-in: toggles on rising ck, held at zero while rst_n is low
.subckt divider ck rst_n clk500 clk250 vdd vss
.model divider_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model divider_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p)
.model divider_dff d_dff(clk_delay=60p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model divider_inv d_inverter(rise_delay=5p fall_delay=5p)
a1 [ck rst_n] [dck drst_n] divider_adc
a2 drst_n reset divider_inv
a3 q1b dck NULL reset q1 q1b divider_dff
a4 q2b q1 NULL reset q2 q2b divider_dff
a5 [q1 q2] [clk500 clk250] divider_dac
.ends divider
