* clkbuf stand-in: thresholds at half the supply, 20 ps edges
.subckt clkbuf clkp clkn cka ckb ckd vdd vss
.model clkbuf_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model clkbuf_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p)
a1 [clkp clkn] [p n] clkbuf_adc
a2 [p n p] [cka ckb ckd] clkbuf_dac
.ends clkbuf
