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

A swing is differential peak-to-peak. CM is the common-mode voltage.

============================  ==================  ==================================
Node                          CM                  Swing
============================  ==================  ==================================
pads, VGA input               1.2 V (vcmref)      15 to 600 mVppd after the channel
VGA output, pa1 input         1.52 V +-0.05 V     up to 300 mVppd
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
vga        inp inn outp outn vctrl vneg vdd vss                   NEG, level shifter, two Gilbert cells
pa         inp inn outp outn mute sh0 sh1 vbn vdd vss             pa1 and pa2, pa1 with mute at vss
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

The DCOC's Gm draws its tail current from the VGA outputs, about 100 uA a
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

Bias headroom
-------------

Every device that sets a current as a tail or a mirror output must keep
Vds - Vdsat of 50 mV or more at every locked corner, with the gain range in
either state. The headroom bench (``sabagc/headroom.py`` on
``bench/headroom.sp``) puts the whole lane at its operating point with .op:
line inputs AC-coupled, clocks held low so both StrongARMs sit in reset, reset
released, the lane's code (58), trims at 32, and shaping codes 0 and 3, each
with range_hi low and high. It prints the least margin as
``headroom_min_mv`` and writes every device's figure to ``headroom.txt`` in
its run folder.

Vds and Vdsat come from ngspice's BSIM4 operating-point values, for example
``@m.xlane.xfront.xidac.xref.msky130_fd_pr__pfet_01v8[vdsat]``. Both are
given in the device's own sense, so they are positive for a conducting PMOS as
well. As a check by hand, the idac's xref (pfet_01v8, 0.42/6, long channel
in strong inversion) has Vsg 1.093 V and Vth -0.901 V at tt, so the square law
gives Vdsat = Vsg - |Vth| = 0.192 V, and ngspice reports 0.188 V (headroom
bench, tt).

The devices are listed by name in each block, except in the drawn VGA. Its
extraction numbers the devices and splits every finger, so the bench takes
each VGA device whose gate is on vx, vy, vcp or vcn and that is neither a
diode nor a dummy. That takes in the range legs as well. A device under a
tenth of its largest current over the points is off there (a range leg while
range_hi is low) and is judged only where it conducts, and one that never
reaches 10 nA fails the bench. The
following are left out on purpose.

* The StrongARM tails of the slicers and of pdcomp, which are clock switches
  and leave saturation as the latch regenerates.
* The NEG's M1 in the VGA (gate on vneg), which the dB-linear curve drives
  into triode over the upper codes (40 mV of Vds at code 58, tt).
* vcmref's xmshed, which at rest sinks more than xmcopy gives and must sit in
  triode to hold xmpull off.
* clkbuf, divider, demux, rccal and the logic parts of pdcomp, which have no
  tail or mirror.

Results on the schematic with the VGA extracted, from
``signoff sim signoff/lane.toml headroom --corner C`` at the locked corners and
``signoff sim bench/crossings/crossings.toml headroom --corner C`` at the
crossings. range_hi does not reach a block yet, so both range states give the
same point.

==========  =========================  ==========  ===========  ============
Corner      Worst device               Margin      pkdet xmt    idac xtail
==========  =========================  ==========  ===========  ============
tt          idac xtail                 100 mV      131 mV       100 mV
ss_hot      idac xtail                 83 mV       93 mV        83 mV
ss_cold     pkdet xmt                  57 mV       57 mV        111 mV
ff_cold     idac xtail                 113 mV      179 mV       113 mV
ff_hot      vcmref xmmirror            41 mV       128 mV       87 mV
ss_low_rc   pa1 xmt                    -1 mV       39 mV        72 mV
ff_high_rc  idac xtail                 120 mV      222 mV       120 mV
==========  =========================  ==========  ===========  ============

At ss_low_rc pa2's tail (12 mV), pkdet's error-amplifier tail xnt (16 mV) and
the slicers' trim reference xmb0 (29 mV) are also under 50 mV. The crossings
are reported, not judged.
