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
