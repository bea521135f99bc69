Block interfaces
================

Every leaf block is one subcircuit in ``spice/NAME.spice``, on the SKY130
devices of the PDK, with its supply and every bias as a port. Every MOSFET
carries its junction areas and perimeters. Estimated wire loads are plain
capacitors named ``cw...``, each with its estimate beside it, because the
PDK's combined models have no wire device. The front end
(``spice/top/front_end.spice``) and the lane (``spice/top/lane.spice``) are the
levels above. They hold only instances and wire loads.

Levels at the typical corner
----------------------------

A swing is differential peak-to-peak, and CM is the common-mode voltage.
The output bleed holds the VGA's output CM within 4.4 mV of the low range's
in the high range at tt, and within 19.8 mV at the other locked corners
(vga_cm_range_shift, headroom bench, CI run of 0fc6aa2).

============================  ==================  ==================================
Node                          CM                  Swing
============================  ==================  ==================================
pads, VGA input               1.2 V (vcmref)      15 to 600 mVppd after the channel
VGA output, pa1 input         1.50 V              up to 300 mVppd
pa1 output, pa2 input         1.55 V +-0.05 V     up to 300 mVppd
pa2 output, slicer input      1.55 V or lower     300 mVppd regulated
clocks, codes, logic          0 to vdd            CMOS
============================  ==================  ==================================

Shared bias
-----------

The bias block gives two gate voltages. Each block mirrors them with the
unit device below, in multiples (``m``), so the currents scale together.

=====  ===========================================  =========================
Port   Unit device                                  Current at tt, 27 C
=====  ===========================================  =========================
vbn    nfet_01v8 W=5 L=0.5, source at vss           50 uA sunk at Vds >= 0.3 V
vbp    pfet_01v8 W=10 L=0.5, source at vdd          50 uA sourced at Vsd >= 0.3 V
vneg   NEG bias transistor M1 (inside the VGA)      set by the VGA
=====  ===========================================  =========================

Block benches make vbn and vbp with the unit device diode-connected and fed
by 50 uA. Only the lane and the front end take them from the bias block.

Ports
-----

Ports are listed in subcircuit order.

=========  =====================================================  ===========================================
Block      Ports                                                  Notes
=========  =====================================================  ===========================================
term       inp inn vcm vdd vss                                    2 x 50 ohm to vcm, ESD, 200 fF a side
vcmref     vcm vbn vdd vss                                        1.2 V, 100 ohm or less, 150 uA
bias       vbn vbp vneg vdd vss                                   constant gm, start-up, 150 uA
idac       c0 c1 c2 c3 c4 c5 c6 c7 vctrl vneg vdd vss             c7 is the MSB, code 0 is the highest gain
vga        inp inn outp outn vctrl vneg range_hi vdd vss          NEG, level shifter, two Gilbert cells, range legs
pa         inp inn outp outn mute sh0 sh1 range_hi vbn vdd vss    pa1 and pa2, pa1 with mute at vss, pa2 with
                                                                  range_hi at vss
dcoc       inp inn outp outn hold pre_n vbn vdd vss               senses pa2, sinks into the VGA outputs
pkdet      inp inn pk ref vbn vdd vss                             on pa2's output, threshold for the lane's stimulus
pdcomp     pk ref clk out vdd vss                                 decides on clk rising, out changes after clk falls
slicer     inp inn clk rclk t0 t1 t2 t3 t4 t5 out vbn vdd vss     t5 is the MSB, out is 1 for inp above inn
clkbuf     clkp clkn cka ckb ckd vdd vss                          cka to slicer A, ckb to slicer B, ckd to the divider
divider    ck rst_n clk500 clk250 vdd vss                         edges of clk500 follow rising ck
demux      da db clk500 clk250 rst_n d0 d1 d2 d3 d4 d5 d6 d7      d0 is the oldest bit, bits change after clk250
           clko vdd vss                                           falls, clko is the lane's clk250
rccal      clk500 clk250 sh0 sh1 rep ref vdd vss                  RC replica for its own pdcomp, rep above ref
                                                                  when R times C is too slow at the code
=========  =====================================================  ===========================================

Slicer A takes ``clk = rclk = cka``, so its retiming latch is transparent
while the clock is low and its stream changes just after CLK falls. Slicer B
takes ``clk = ckb`` and ``rclk = vss``, so its latch is always transparent
and its stream also changes just after CLK falls, with the same latch delay.

The DCOC's Gm draws its tail current from the VGA outputs, about 150 uA a
side at balance, so the VGA's loads carry that current too.

Trim code 32 is the middle of the slicer's trim range, and a higher code
raises the slicer's threshold, so it gives fewer ones. The demux holds d0 to
d7 low while rst_n is low. pkdet's ``pk`` and ``ref`` leave through a gain
stage of about 9.5 at about 1.3 V, so ``pk - ref`` is the amplified
difference of the hold node and the replica. The stage's tail (104 uA at tt)
is not a vbn unit but 22 copies of a diode fed from the threshold current, at
a tenth of the unit's current density, because the pair's sources sit only
0.14 to 0.25 V above vss. The replica sits on pa2's
common mode, and the threshold is a resistor's drop at a current set from a
supply divider, so it does not follow the bias current. It is set so that
the lane's own stimulus flips pdcomp near 304 mVppd at tt. pa_mute (the pa2
``mute`` port and the DCOC's ``hold``) steers pa2's tail into a balanced
pair. The DCOC precharges its filter while ``pre_n`` (the lane's rst_n) is
low.

sh0 (LSB) and sh1 are the shaping code, CMOS from the logic. Code 0 switches
the least capacitance onto both post-amplifiers' outputs and across their
degeneration, code 3 the most. rccal sees the same code, and its pdcomp
gives the lane's rc_high with pd_high's timing: 1 when the replica is slower
than its target at the present code (doc/design_notes.rst, Shaping trim and
RC calibration).

Block benches
-------------

Each deck in ``bench/blocks`` loads its block with the neighbours that the
lane gives it. idac_codes hangs the VGA's NEG on vctrl, with M2 at its
present 1.25/0.5 um LVT. vga_ac loads the VGA with pa1 and the DCOC. The
DCOC's inputs sit on pa1's outputs there, because pa2 is only its input
capacitance in that deck, and the loop still sets the balanced point.

pa_ac and dcoc_loop drive pa1 from a stand-in for the VGA built from the
PDK's devices. It is the VGA's second Gilbert cell at code 0: the same four
input devices, tails mirrored from vbn (17 units in A and 1 in B, about
0.9 mA in all) and the VGA's own 3.1 um poly loads (about 496 ohm a side at
tt). Its gates stand for the first cell's outputs, at vdd - 0.215 V behind
the same 500 ohm poly loads. With the DCOC's 100 uA a side the outputs sit
at 1.530 V at tt. dcoc_loop makes its offset steps by moving those gates
apart (voff and voverload) and prints the current that the cell then draws
from one side less the other as offset_ua and overload_ua. Because the
step is a voltage, this current moves a little with the corner.

The table lists the figures that moved when the decks changed. Before is
the previous deck and after the present one, both run once with
``signoff sim`` at each corner on the circuit of commit ee3cb28, without
mismatch. Every block is its schematic with wire estimates, except the VGA
in vga_ac, which is its extracted layout. Figures not listed moved by less
than 0.5 %, 0.02 dB or 0.1 mV. The exceptions are vga_ac's gain and
bandwidth at the other codes, which moved as at code 0, and h_20meg, the
level of dcoc_loop's ac response, which now comes from a voltage drive.

.. list-table:: Block benches before and after today's neighbours
   :header-rows: 1
   :widths: 14 30 14 14 14 14

   * - Bench
     - Figure
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
   * - idac_codes
     - Least and largest code step (step_min_lsb, step_max_lsb, LSB)
     - 0.890, 1.020
     - 0.892, 1.022
     - 0.864, 1.013
     - 0.866, 1.015
   * - pa_ac, dcoc_loop
     - VGA output common mode (vga_cm, V)
     - 1.550
     - 1.530
     - 1.432
     - 1.415
   * - pa_ac
     - pa1's gain at 100 MHz, shaping codes 0 and 3 (dB)
     - 1.896, 2.677
     - 1.910, 2.692
     - 3.045, 3.963
     - 3.047, 3.968
   * - dcoc_loop
     - Offset and overload steps (offset_ua, overload_ua, uA)
     - 170, 300 (set)
     - 172.3, 299.5
     - 170, 300 (set)
     - 175.7, 307.0
   * - dcoc_loop
     - Closed-loop lower corner (dcoc_corner_khz, kHz)
     - 76.9
     - 74.3
     - 85.4
     - 83.7
   * - dcoc_loop
     - Loop gain at 100 Hz (loop_gain_100hz_db, dB)
     - 51.07
     - 50.77
     - 52.79
     - 52.60
   * - dcoc_loop
     - Output step when the offset arrives (open_mv, mV)
     - -146.9
     - -144.7
     - -197.5
     - -200.9
   * - dcoc_loop
     - Correction held after the offset goes (held_mv, mV)
     - 147.1
     - 144.1
     - 198.0
     - 200.3
   * - dcoc_loop
     - Settling to 1 mV (settle_us, us)
     - 18.3
     - 19.1
     - 18.5
     - 20.3
   * - dcoc_loop
     - Residual after settling (residual_mv, mV)
     - -0.68
     - -0.77
     - -0.72
     - -0.95
   * - dcoc_loop
     - Output at the end of the overload (overload_mv, mV)
     - -87.3
     - -95.9
     - -120.3
     - -141.5
   * - dcoc_loop
     - Recovery from the overload to 1 mV (recovery_us, us)
     - 14.5
     - 15.3
     - 14.2
     - 15.0
   * - vga_ac
     - Gain at code 0 at 200 MHz (gain_db_code0, dB)
     - 10.87
     - 10.78
     - 11.09
     - 10.99
   * - vga_ac
     - Least bandwidth over the codes (bw_min_ghz, GHz)
     - 3.49
     - 3.07
     - 2.99
     - 2.62

The VGA loses about 12 % of its bandwidth and 0.09 dB of gain in vga_ac
because the DCOC's output pair puts its drains on the VGA's outputs, which
the ideal sinks left out. The front end's own benches (front_ac and the
signed-off vga_ac) always carried the DCOC, so their figures do not move.
The dB-linear window (37.8 dB at tt, 38.2 dB at ss_cold) is unchanged. The
Crossed corners page now comes from the present decks (``make crossings`` on
0fc6aa2).


NEG refit in the published form
-------------------------------

The model refits the NEG's Vyx against Vctrl at every corner with the
dual Taylor series of the published design ("A Wideband Inductorless
dB-Linear Automatic Gain Control Amplifier Using a Single-Branch Negative
Exponential Generator for Wireline Applications", IEEE Transactions on
Circuits and Systems I, 2018, Section III). Its Table II normalises each
region at its own expansion point, so that G(0) = 1 and G'(0) = -1 with x
counted in nepers of that region's own exponential.

``sabagc/negfit.py`` puts each fitted region in the same form. A region's
expansion point is the middle of its part of the dB-linear span (region I
from the span's start to vm, region II from vm to its end). The fit carries
the square root with the sign of its argument, so where the argument is
negative at the point, C, D, E and F change sign together and G stays the
same. The model prints these figures.

.. list-table:: NEG figures of each region n (1 or 2)
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Meaning
   * - neg_region1_a to neg_region1_f, neg_region2_a to neg_region2_f
     - A_n to F_n of G_n(x), as in Table II
   * - neg_region1_order2, neg_region2_order2
     - second-order Taylor term of G_n at 0 (0.5 for exp(-x))
   * - neg_region1_expansion_v, neg_region2_expansion_v
     - the expansion point (Vctrl, V)
   * - neg_region1_level_v, neg_region2_level_v
     - Vyx at the expansion point (V)
   * - neg_region1_scale_v, neg_region2_scale_v
     - Vctrl for one neper of the region's exponential (V)

Vyx = level G_n((Vctrl - expansion) / scale) then holds on the region. The
table sets the refit at tt beside Table II. It comes from the model's own
NEG sweep (``runs.neg_curve``) at tt on the extracted VGA, run alone under
``signoff sim`` and fitted by the present ``sabagc/negfit.py``. The sweep
equals the one stored by the model's CI run of df3db40 and gives its span
of 29.9 dB. The model's CI run of 0fc6aa2 prints the same figures at tt to
the digits shown. The second-order terms of Table
II are worked out from its printed coefficients, and its expansion points
are the control voltages that Section III names.

.. list-table:: NEG refit at tt against Table II
   :header-rows: 1
   :widths: 28 18 18 18 18

   * -
     - Table II, G1
     - Refit, region I
     - Table II, G2
     - Refit, region II
   * - A_n
     - 1.8
     - 0.704
     - -1.95
     - -1.089
   * - B_n
     - -1.15
     - -0.881
     - -2.74
     - -2.199
   * - C_n
     - -1
     - 1
     - 1
     - 1
   * - D_n
     - 0.64
     - 0.0877
     - 8.73
     - 4.365
   * - E_n
     - -0.22
     - -0.0707
     - 10.2
     - 5.012
   * - F_n
     - -0.37
     - -0.1003
     - 7.6
     - 4.826
   * - Second-order term
     - 0.243
     - -0.193
     - 0.782
     - 0.811
   * - Expansion point (V)
     - 0.59
     - 0.546
     - 0.85
     - 0.982
   * - Scale (V a neper)
     - not given
     - 0.427
     - not given
     - 0.217

Region II comes out close to the published G2. Both bend upward more than
the exponential (0.81 against 0.78, where exp(-x) gives 0.5). Region I
differs in kind. Its root enters with the opposite sign and it bends
downward (-0.19), where the published G1 only bends up less than the
exponential (0.24). The published design also sets K1 = K2 so that both
expansions follow one line. On SKY130 region I falls about half as steeply
as region II (0.43 against 0.22 V a neper), and vm (0.653 V) lies a quarter
of the way along the span from 0.44 to 1.31 V. The span is still one
+-1.5 dB window over both regions, because the fit follows the simulated
curve within 0.08 dB.

Bias headroom
-------------

Every device that sets a current as a tail or a mirror output must keep
Vds - Vdsat of 50 mV or more at every locked corner, with the gain range in
either state, at every code. The headroom bench (``sabagc/headroom.py`` on
``bench/headroom.sp``) holds the whole lane with its line inputs AC-coupled,
clocks held low so both StrongARMs sit in reset, and trims at 32, and steps
the code from 0 to 255 and back in one transient, through the idac's own
inputs, for each of the four states of range_hi and shaping codes 0 and 3.
Each code is held 2 us and read at the end of its hold. A plain .op with
reset released at codes 0 and 255 in every state must agree with the sweep
within 1 mV, or the bench fails. It prints the least margin as
``headroom_min_mv`` with its device, code, range and shaping code, the least
at codes 0 and 255 on their own, and how far the high range moves the VGA's
output common mode at the same code (``vga_cm_shift_mv``, own row
vga_cm_range_shift, 30 mV at most), and writes every device's figure to
``headroom.txt`` in its run folder.

Vds and Vdsat come from ngspice's BSIM4 operating-point values, for example
``@m.xlane.xfront.xidac.xref.msky130_fd_pr__pfet_01v8[vdsat]``. Both are
given in the device's own sense, so they are positive for a conducting PMOS as
well. As a check by hand, the idac's xref (pfet_01v8, 0.42/6, long channel
in strong inversion) has Vsg 1.093 V and Vth -0.901 V at tt, so the square law
gives Vdsat = Vsg - \|Vth\| = 0.192 V, and ngspice reports 0.188 V (headroom
bench, tt).

The devices are listed by name in each block, except in the drawn VGA. Its
extraction numbers the devices and splits every finger, so the bench takes
each VGA device whose gate is on vx, vy, vcp, vcn, the legs' switched
copies vcpl1, vcnl1, vcpl2 and vcnl2, or the bleed's vbl, and that is
neither a diode nor a dummy. That takes in the range legs and the bleed as
well. A device under a tenth of its largest current over the four states at
the same code is off there (a range leg while range_hi is low) and is judged
only where it conducts, and one that never reaches 10 nA fails the bench.
The following are left out on purpose.

* The StrongARM tails of the slicers and of pdcomp, which are clock switches
  and leave saturation as the latch regenerates.
* The NEG's M1 in the VGA (gate on vneg), which the dB-linear curve drives
  into triode over the upper codes.
* vcmref's xmshed, which at rest sinks more than xmcopy gives and must sit in
  triode to hold xmpull off.
* clkbuf, divider, demux, rccal and the logic parts of pdcomp, which have no
  tail or mirror.

Results on the schematic with the VGA extracted, from the headroom bench of
the CI run of 0fc6aa2 at the locked corners and of ``make crossings`` on
0fc6aa2 at the crossings (``headroom.txt`` of each corner). Each margin is
the least over every code, both range states and shaping codes 0 and 3, and
"any" marks a device whose margin at codes 0 and 255 lies within 0.1 mV of
its least, so the code of the least carries no meaning.

==========  ====================  ====================  =========  =========  ==========
Corner      Worst device          Code, range, shaping  Margin     pkdet xmt  idac xtail
==========  ====================  ====================  =========  =========  ==========
tt          idac xtail            any                   100.5 mV   130.6 mV   100.5 mV
ss_hot      VGA M4 (x91)          0, low, 0             53.2 mV    92.7 mV    82.9 mV
ss_cold     pkdet xmt             any                   57.0 mV    57.0 mV    110.7 mV
ff_cold     idac xtail            any                   113.3 mV   179.4 mV   113.3 mV
ff_hot      vcmref xmmirror       any                   41.1 mV    127.8 mV   87.2 mV
ss_low_rc   pa1 xmt               255, low, 0           -1.8 mV    38.7 mV    72.0 mV
ff_high_rc  idac xtail            any                   119.8 mV   222.3 mV   119.8 mV
==========  ====================  ====================  =========  =========  ==========

M4 is the level shifter's pfet that feeds vcp. At code 0 vx sits near 0 V,
so M4 runs at full gate drive and keeps only 53 mV at ss_hot, the least of
the locked corners. At ss_low_rc pa2's tail (1.2 mV, code 0, high range),
pkdet's error-amplifier tail xnt (15.8 mV) and the slicers' trim reference
xmb0 (28.7 mV) are also under 50 mV, because the bias current there is 1.59
times its tt value and every tail mirrored from vbn loses margin with the
poly. The crossings are reported, not judged.

Gain range
----------

range_hi is CMOS from the logic, and 1.8 V selects the high gain range. The
logic takes it during training when the low range would settle within
RANGE_MARGIN of code 0 or cannot reach the line at all, and in service when
the code pins at 0 (doc/logic.rst, Gain range). It switches four things, all
on the kit's devices:

* In the VGA, a leg beside each of the four tails, with the tail's drain and
  source. Its gate sits on a switched copy of the tail's gate voltage
  (vcpl1, vcnl1, vcpl2, vcnl2): a 3/0.15 pass switch on range_hi joins the
  copy to vcp or vcn, and a pull-down driven by a local inverter holds it at
  vss in the low range. Nothing sits in the legs' current path, so A and B
  of a cell rise by the same share and the gain law keeps its shape. The
  first cell's legs are as wide as its tails and the second cell's 0.6 of
  theirs.
* A pfet bleed on the VGA's outputs, whose diode takes a replica of the
  second cell's legs, so the loads carry the low range's current and the
  outputs (pa1's input) stay where the low range puts them. The first
  cell's outputs drop 0.17 to 0.24 V in the high range without a bleed,
  which the second cell's tails take with 129 mV or more to spare at
  ss_hot (Design notes, Range legs, output bleed and the step at
  ss_low_rc).
* In pa1, a 64/0.15 switch beside each degeneration leg, which takes the
  degeneration to about a fifth. The shelf's zero moves up and the shelf
  flattens, so pa1 gives 1.4 to 2.1 dB more at 100 MHz and peaks less, and
  the high range's bandwidth is lower than the low range's. pa2 ties the
  port to vss.
* Nothing in the DCOC. Its output tail is 300 uA in both ranges so that it
  covers the high range's offset current.

The low range's gain law is the one the lane was tuned on. The 24 um pairs
raised its code 0 by 2.5 to 3.1 dB over the locked corners, and with the
bleed they took its least bandwidth from 1.52 to 1.66 GHz down to 1.42 to
1.48 GHz (front_ac, CI runs of c958b58 and 0fc6aa2, Design notes, Range
legs, output bleed and the step at ss_low_rc).

Front-end gain at 100 MHz from front_ac, on the extracted VGA with the other
blocks as schematics, in the CI run of 0fc6aa2 at the locked corners and in
``make crossings`` on 0fc6aa2 at the crossings. The step is the high range's
gain less the low range's at the same code.

==========  ========  =======  ========  ========  =======  ========  ===============
Corner      Low range                    High range                   Step
----------  ---------------------------  ---------------------------  ---------------
\           Code 0    Span     Least bw  Code 0    Span     Least bw  Codes 0, 255
==========  ========  =======  ========  ========  =======  ========  ===============
tt          20.46 dB  44.1 dB  1.48 GHz  25.52 dB  43.9 dB  1.29 GHz  5.05, 3.45 dB
ss_hot      20.55 dB  39.6 dB  1.42 GHz  26.09 dB  40.2 dB  1.27 GHz  5.54, 3.66 dB
ss_cold     20.89 dB  43.6 dB  1.48 GHz  26.62 dB  44.3 dB  1.30 GHz  5.73, 4.56 dB
ff_cold     21.55 dB  43.3 dB  1.45 GHz  26.24 dB  45.6 dB  1.26 GHz  4.69, 3.33 dB
ss_low_rc   14.24 dB  37.5 dB  1.35 GHz  19.79 dB  37.1 dB  1.19 GHz  5.55, 3.10 dB
ff_hot      16.23 dB  40.6 dB  1.48 GHz  21.56 dB  41.5 dB  1.31 GHz  5.33, 3.57 dB
ff_high_rc  26.53 dB  29.9 dB  1.74 GHz  31.57 dB  32.6 dB  1.51 GHz  5.04, 4.54 dB
==========  ========  =======  ========  ========  =======  ========  ===============

At ss_low_rc the high range's code 0 is 8.2 dB over the 11.58 dB that the
low range's code 0 gave there before the wider pairs (front_ac on f86bfb5),
so the 6.7 dB of step that 3 dB of window margin needs is met (Design notes,
Range legs, output bleed and the step at ss_low_rc). Its least bandwidth,
1.19 GHz, misses the bandwidth_high_range row's 1.2 GHz there, which is a
crossing and is not judged. The DCOC's closed-loop corner, the highest over
the codes, is 95.8 to 163 kHz in the low range and 90.5 to 152 kHz in the
high range over the seven corners.

The headroom bench covers both ranges at every code, so the least margins of
the blocks that the range touches come from its ``headroom.txt`` files (same
runs as Bias headroom). The VGA column gives the least of every VGA device
that the bench judges, with its group, and the next the least of the
Gilbert cells' tails and range legs alone.

==========  ==================  ===============  ==========  ==========  ================
Corner      VGA, least          VGA tails, legs  pa1's tail  pa2's tail  DCOC output tail
==========  ==================  ===============  ==========  ==========  ================
tt          107.7 mV (bleed)    184.4 mV         279.5 mV    355.1 mV    613.7 mV
ss_hot      53.2 mV (M4)        69.2 mV          97.9 mV     151.5 mV    477.5 mV
ss_cold     106.6 mV (bleed)    148.5 mV         293.7 mV    358.4 mV    600.7 mV
ff_cold     119.6 mV (bleed)    294.6 mV         436.3 mV    540.0 mV    718.4 mV
ss_low_rc   54.0 mV (M4)        75.0 mV          -1.8 mV     1.2 mV      375.9 mV
ff_hot      62.4 mV (M4)        174.6 mV         164.6 mV    186.3 mV    476.6 mV
ff_high_rc  134.9 mV (bleed)    231.1 mV         459.8 mV    632.8 mV    776.0 mV
==========  ==================  ===============  ==========  ==========  ================

The first cell's tails and legs set the tails' column at every corner but
ff_high_rc, at code 0 in the high range, where the legs double the first
cell's current. With the bleed in place the high range no longer lowers pa1's
tail, and its least now falls in the low range (code 166 at ss_hot, code 255
at ss_low_rc). pa1's and pa2's tails stay under 50 mV at ss_low_rc, where
the bias's current rises as the poly falls.

The DCOC's range and the in-use offset, from front_offset (20 samples, tt,
extracted VGA, CI run of 0fc6aa2), at codes 0, 58 and 255 in the low range
and code 0 in the high range:

=====================================  =========================  =========
Figure                                 Worst of 20                Row
=====================================  =========================  =========
offset_inuse_mv                        1.03 mV (sample 16, 255)   2 mV max
dcoc_range_left_ua                     100 uA (sample 6, high 0)  60 uA min
swing_spread                           0.0166                     0.0167 max
=====================================  =========================  =========

signoff/vga.toml passes (``signoff run signoff/vga.toml``, CI run of
0fc6aa2): DRC and LVS of the drawn VGA with its range legs, their gate
switches and the output bleed (44 devices and 9 ports), vga_dblinear at
39.6 dB or more at the four locked corners (extracted, low range), and the
planted fault with the second cell's inputs crossed, caught by LVS.
