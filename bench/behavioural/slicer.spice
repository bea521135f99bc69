* slicer stand-in: ideal sampler on clk rising, 1.25 mV a trim step, latch open while rclk is low
.subckt slicer inp inn clk rclk t0 t1 t2 t3 t4 t5 out vbn vdd vss
.model slicer_sign adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model slicer_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model slicer_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p)
.model slicer_dff d_dff(clk_delay=60p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model slicer_latch d_dlatch(data_delay=30p enable_delay=30p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model slicer_inv d_inverter(rise_delay=5p fall_delay=5p)
b1 x vss v = v(inp) - v(inn) - 1.25m * (u(v(t0)-0.9) + 2*u(v(t1)-0.9) + 4*u(v(t2)-0.9) + 8*u(v(t3)-0.9)
+ + 16*u(v(t4)-0.9) + 32*u(v(t5)-0.9) - 32)
a1 [x] [sign] slicer_sign
a2 [clk rclk] [dclk drclk] slicer_adc
a3 sign dclk NULL NULL q qb slicer_dff
a4 drclk open slicer_inv
a5 q open NULL NULL retimed retimedb slicer_latch
a6 [retimed] [out] slicer_dac
.ends slicer
