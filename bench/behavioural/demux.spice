* demux stand-in: shifts a bit pair at every clk500 edge, words leave on clk250 falling
.subckt demux da db clk500 clk250 rst_n d0 d1 d2 d3 d4 d5 d6 d7 clko vdd vss
.model demux_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model demux_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p)
.model demux_dff d_dff(clk_delay=30p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model demux_inv d_inverter(rise_delay=5p fall_delay=5p)
.model demux_slow d_buffer(rise_delay=100p fall_delay=100p)
.model demux_later d_buffer(rise_delay=150p fall_delay=150p)
.model demux_xor d_xor(rise_delay=10p fall_delay=10p)
a1 [da db clk500 clk250] [a b c500 c250] demux_adc
a2 c500 c500late demux_slow
a3 [c500 c500late] shift demux_xor
* pair shift on the pulse after each clk500 edge, after the word register has taken its copy
a10 a shiftclkb NULL NULL a0 a0b demux_dff
a11 a0 shiftclkb NULL NULL a1 a1b demux_dff
a12 a1 shiftclkb NULL NULL a2 a2b demux_dff
a13 a2 shiftclkb NULL NULL a3 a3b demux_dff
a14 b shiftclkb NULL NULL b0 b0b demux_dff
a15 b0 shiftclkb NULL NULL b1 b1b demux_dff
a16 b1 shiftclkb NULL NULL b2 b2b demux_dff
a17 b2 shiftclkb NULL NULL b3 b3b demux_dff
a18 shift shiftclkb demux_later
a20 c250 c250b demux_inv
a21 a3 c250b NULL NULL w0 w0b demux_dff
a22 b3 c250b NULL NULL w1 w1b demux_dff
a23 a2 c250b NULL NULL w2 w2b demux_dff
a24 b2 c250b NULL NULL w3 w3b demux_dff
a25 a1 c250b NULL NULL w4 w4b demux_dff
a26 b1 c250b NULL NULL w5 w5b demux_dff
a27 a0 c250b NULL NULL w6 w6b demux_dff
a28 b0 c250b NULL NULL w7 w7b demux_dff
a30 [w0 w1 w2 w3 w4 w5 w6 w7 c250] [d0 d1 d2 d3 d4 d5 d6 d7 clko] demux_dac
.ends demux
