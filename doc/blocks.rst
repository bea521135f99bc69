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

A swing is differential peak-to-peak. CM is the common-mode voltage, and a
value in parentheses holds in the high gain range.

============================  ==================  ==================================
Node                          CM                  Swing
============================  ==================  ==================================
pads, VGA input               1.2 V (vcmref)      15 to 600 mVppd after the channel
VGA output, pa1 input         1.50 V (1.39 V)     up to 300 mVppd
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
stage of about 9.5 at about 1.37 V, so ``pk - ref`` is the amplified
difference of the hold node and the replica. The replica sits on pa2's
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

Gain range
----------

range_hi is CMOS from the logic, and 1.8 V selects the high gain range. The
logic raises it during training when the AGC rails at code 0, so that weak
lines at corners with low poly resistance still train. It switches three
things, all on the kit's devices:

* In the VGA, a leg beside each of the four tails on the tail's own gate
  voltage, so A and B of a cell rise by the same share and the gain law keeps
  its shape. The first cell's legs are as wide as its tails (40 um), the
  second cell's are 0.6 of theirs (24 um). Each cell's two legs share a
  32/0.15 source switch to vss. The legs are drawn at the outer ends of the
  tail row in the tails' unit order, with the switches beyond them.
* In pa1, a 64/0.15 switch beside each degeneration leg, which takes the
  degeneration to about a fifth. The shelf's zero moves up and the shelf
  flattens, so pa1 gives 1.4 to 2.1 dB more at 100 MHz (tt, ss_low_rc and
  ff_cold, schematic) and peaks less, and the high range's bandwidth is
  lower than the low range's. pa2 ties the port to vss.
* Nothing in the DCOC. Its output tail is 300 uA in both ranges so that it
  covers the high range's offset current.

The low range's gain law is the one the lane was tuned on. At code 0 it
lost 0.03 to 0.05 dB to the DCOC's larger current over the locked corners,
and its spans (40.4 to 44.9 dB) and least bandwidths (1.52 to 1.66 GHz) are
those of the last CI run.

Front-end gain at 100 MHz from front_ac, on the extracted VGA with the other
blocks as schematics:

==========  ==========  =========  ========  ==========  =========  ========  =======
Corner      Low range                        High range                       Step
----------  -------------------------------  -------------------------------  -------
\           Code 0      Span       Least bw  Code 0      Span       Least bw  Code 0
==========  ==========  =========  ========  ==========  =========  ========  =======
tt          17.92 dB    44.5 dB    1.61 GHz  22.45 dB    45.5 dB    1.36 GHz  4.53 dB
ss_hot      17.97 dB    40.4 dB    1.59 GHz  22.90 dB    41.2 dB    1.38 GHz  4.93 dB
ss_cold     18.24 dB    44.6 dB    1.66 GHz  23.34 dB    45.5 dB    1.42 GHz  5.10 dB
ff_cold     18.46 dB    44.9 dB    1.52 GHz  22.57 dB    47.2 dB    1.28 GHz  4.11 dB
ss_low_rc   11.57 dB    37.8 dB    1.47 GHz  16.44 dB    39.9 dB    1.26 GHz  4.87 dB
ff_hot      14.83 dB    40.6 dB    1.61 GHz  19.73 dB    41.8 dB    1.38 GHz  4.90 dB
ff_high_rc  23.69 dB    32.1 dB    1.91 GHz  28.14 dB    36.2 dB    1.58 GHz  4.45 dB
==========  ==========  =========  ========  ==========  =========  ========  =======

The step falls short of the 6.7 dB that ss_low_rc needs (doc/design_notes.rst,
Gain range). The DCOC's closed-loop corner is 97 to 171 kHz in both ranges
at every corner above, against 74 to 132 kHz with its 200 uA tail.

Least Vds - Vdsat over codes 0 to 255 in steps of 16 and 255, from the
front end's operating points (schematic). The VGA's tails and legs, M4 and
M5 are counted together as the VGA row.

==========  =======  ========  =======  ========  =======  ========  =======  ========
Corner      VGA                pa1's tail         pa2's tail         DCOC output tail
----------  -----------------  -----------------  -----------------  -----------------
\           Low      High      Low      High      Low      High      Low      High
==========  =======  ========  =======  ========  =======  ========  =======  ========
tt          163 mV   140 mV    282 mV   228 mV    358 mV   359 mV    615 mV   614 mV
ss_hot      61 mV    61 mV     98 mV    54 mV     156 mV   158 mV    479 mV   478 mV
ss_cold     209 mV   152 mV    293 mV   247 mV    360 mV   361 mV    602 mV   601 mV
ff_cold     220 mV   212 mV    441 mV   377 mV    542 mV   543 mV    720 mV   719 mV
ss_low_rc   62 mV    62 mV     -1 mV    -25 mV    8 mV     10 mV     378 mV   377 mV
ff_hot      72 mV    72 mV     169 mV   126 mV    190 mV   191 mV    478 mV   477 mV
ff_high_rc  219 mV   199 mV    465 mV   373 mV    634 mV   635 mV    777 mV   776 mV
==========  =======  ========  =======  ========  =======  ========  =======  ========

M4 at code 0 is the least of the VGA row in the low range at every corner
but ss_cold, and it does not move with the range. Among the legs and tails
alone the least is 70 mV (the first cell's A leg, ss_hot, code 0). pa1's and
pa2's tails stay under 50 mV at ss_low_rc, where the bias's current rises as
the poly falls.

The DCOC's range and the in-use offset, from front_offset (20 samples, tt,
extracted VGA), now with the high range's code 0 among the codes:

=====================================  ==================  =========
Figure                                 Worst of 20         Row
=====================================  ==================  =========
offset_inuse_mv                        0.80 mV (code 255)  2 mV max
dcoc_range_left_ua                     128 uA (high, 0)    60 uA min
swing_spread                           0.0138              0.0167 max
=====================================  ==================  =========

signoff/vga.toml passes (``signoff run signoff/vga.toml``): DRC and LVS of the
drawn VGA with its range legs and switches, vga_dblinear at 40.4 dB or more
at the four locked corners (extracted, low range), and the planted fault with
the second cell's inputs crossed, caught by LVS.
