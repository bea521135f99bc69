* sabagc lane at its operating point over every code, for the headroom of every tail and mirror output
* sabagc/headroom.py adds the models, the cells, the code, shaping and range sources and the probes.

* line, AC-coupled as in the lane bench, so the pads sit at the termination's common mode
vlinep linep_s 0 dc 0.9
vlinen linen_s 0 dc 0.9
rlinep linep_s linep_r 50
rlinen linen_s linen_r 50
clinep linep_r inp 10n
clinen linen_r inn 10n

* clocks held low, so both StrongARMs sit in reset and the divider and demux are static
vclkp clkp_s 0 dc 0
vclkn clkn_s 0 dc 0
rclkp clkp_s clkp 50
rclkn clkn_s clkn 50

* Reset is asserted for the sweep, because with the clocks stopped the divider's dynamic nodes
* leak at 105 C and it runs slowly on its own, which made the transient ten times as long. In a
* lane without mismatch the DCOC's reset switches only short nodes that sit at the same voltage.
* The script releases reset for the .op checks, which the sweep must match.
vrst rst_s 0 dc 0
rrst rst_s rst_n 1k

* mid trims, mute off
vta ta_s 0 dc {vdd}
vtb tb_s 0 dc {vdd}
rta0 ta0 0 1k
rta1 ta1 0 1k
rta2 ta2 0 1k
rta3 ta3 0 1k
rta4 ta4 0 1k
rta5 ta_s ta5 1k
rtb0 tb0 0 1k
rtb1 tb1 0 1k
rtb2 tb2 0 1k
rtb3 tb3 0 1k
rtb4 tb4 0 1k
rtb5 tb_s tb5 1k
vmute mute_s 0 dc 0
rmute mute_s pa_mute 1k

* code, shaping code and range through 1 kohm from the sources that the script writes
rc0 c0_s c0 1k
rc1 c1_s c1 1k
rc2 c2_s c2 1k
rc3 c3_s c3 1k
rc4 c4_s c4 1k
rc5 c5_s c5 1k
rc6 c6_s c6 1k
rc7 c7_s c7 1k
rsh0 sh0_s sh0 1k
rsh1 sh1_s sh1 1k
rrange range_s range_hi 1k

xlane inp inn clkp clkn rst_n c0 c1 c2 c3 c4 c5 c6 c7 ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5
+ sh0 sh1 range_hi pa_mute d0 d1 d2 d3 d4 d5 d6 d7 clk250 pd_high rc_high vdd 0 lane

* the logic's inputs
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f
cd4 d4 0 5f
cd5 d5 0 5f
cd6 d6 0 5f
cd7 d7 0 5f
cclk250 clk250 0 5f
cpd pd_high 0 5f
crc rc_high 0 5f
