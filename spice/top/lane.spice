* sabagc receive lane
.subckt lane inp inn clkp clkn rst_n c0 c1 c2 c3 c4 c5 c6 c7 ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5
+ sh0 sh1 range_hi pa_mute d0 d1 d2 d3 d4 d5 d6 d7 clk250 pd_high rc_high vdd vss

xfront inp inn sp sn c0 c1 c2 c3 c4 c5 c6 c7 pa_mute rst_n sh0 sh1 range_hi pk ref vbn vdd vss front_end

* half-rate slicing
xclkbuf clkp clkn cka ckb ckd vdd vss clkbuf
xslicea sp sn cka cka ta0 ta1 ta2 ta3 ta4 ta5 da vbn vdd vss slicer
xsliceb sp sn ckb vss tb0 tb1 tb2 tb3 tb4 tb5 db vbn vdd vss slicer

* demux and swing decision
xdivider ckd rst_n clk500 clk250i vdd vss divider
xdemux da db clk500 clk250i rst_n d0 d1 d2 d3 d4 d5 d6 d7 clk250 vdd vss demux
xpdcomp pk ref clk250i pd_high vdd vss pdcomp

* shaping calibration, decided on the same clk250i edge as pd_high
xrccal clk500 clk250i sh0 sh1 rep rref vdd vss rccal
xrccmp rep rref clk250i rc_high vdd vss pdcomp

* wire estimates between blocks
cwsp sp vss 20f
cwsn sn vss 20f
cwcka cka vss 15f
cwckb ckb vss 15f
cwckd ckd vss 10f
cwda da vss 10f
cwdb db vss 10f
cwclk500 clk500 vss 10f
cwclk250 clk250i vss 15f
* shaping code from the logic's edge to both post-amplifiers and rccal, about 100 um each
cwsh0 sh0 vss 20f
cwsh1 sh1 vss 20f
* gain range from the logic to pa1 and the VGA, about 100 um
cwrange range_hi vss 20f
* rccal to its comparator, 20 um each
cwrep rep vss 4f
cwrref rref vss 4f
.ends lane
