Design notes
============

Failures met while designing, with their cause and fix. Each figure names
the bench and corner that gave it. Figures from before the VGA was drawn come
from schematic simulation; later ones run on the VGA extracted from its layout,
with every other block a schematic, where the entry says so.

Input side
----------

vcm stuck at 1.79 V
   The vcmref error amplifier's regular pfet_01v8 mirror (4/1) dropped 1.42 V
   at 25 uA, so the input pair left saturation. An LVT PMOS load of 8/1 fixed
   it.

Output impedance too high
   With 47 dB of loop gain the buffer's output impedance was 43 ohm at 100 kHz
   and crossed 100 ohm at 2 MHz. L = 1 um on the pair and the load and a
   smaller Miller capacitor (0.40 pF) brought it to 23.5 ohm at 100 kHz and
   100 ohm at 7.4 MHz (vcmref_out, tt).

Slow start-up
   A 40 um output PMOS sourced only 7 mA, because the error amplifier pulls
   its gate only to about vcm - 0.6 V, and vcm took 5.3 us to reach 1.1 V. The
   device is now 100 um wide and sources 12 mA.

Nulling resistor
   It was sized for an output stage 1/gm of 0.7 kohm, but the real value is
   1.26 kohm at tt. Raising it to 2.5 kohm restored the phase margin.

vcm mismatch
   The divider's 0.35 um xhigh_po legs gave 12 mV sigma on vcm. Legs 0.69 um
   wide give 6.1 mV sigma (20 fixed-seed samples, tt).

Resistor multiplier ignored
   ``m=4`` on a kit resistor instance is ignored by ngspice, so a
   terminating leg read 197 ohm instead of 49 ohm. The termination uses four
   separate legs a side. A single 5.73 um leg cannot reach 50 ohm because its
   head alone is 59 ohm.

Channel skin ladder
   The sqrt(f) rungs add internal inductance close to the line's own at this
   loss. The generator lowers the outer inductance to keep Z_odd at 50 ohm at
   1 GHz, and the far-end crosstalk then needs an inductive coupling of 0.174
   between neighbouring pairs.

Complex vectors in wrdata
   ngspice's ``wrdata`` writes a complex vector as two columns under one
   name. The channel test writes the real and imaginary parts as separate
   vectors.

Gain core
---------

Bias start-up stalled at ss_cold
   The standard-Vt switch-off device of the start-up circuit let go only at
   vbn of about 0.64 V, and a strong injection device held vbp at vbn, so the
   core sat at 1.2 uA. An LVT switch-off device (W=2 L=0.5) and a weak
   injection device (W=0.42 L=1) start it at every corner (bias_startup).

idac code 128 step at 0.52 LSB
   With 0.42 um steering switches the current-source nodes moved 26 mV
   between the two sides, and the MSB step fell to 0.52 LSB at ss_cold.
   Switches of W=2 L=0.15 give 0.87 LSB (idac_codes, ss_cold).

xhigh_po resistors broke the operating point
   Their voltage-dependent body overflowed during the operating-point
   iterations ("out of range for ^"), which voids a run. The idac uses
   res_high_po_0p69 units instead.

idac loop tail under Vdsat
   The reference loop's tail shares vneg's gate drive, so its Vdsat is 0.17
   to 0.28 V, while the 2/1 LVT pair needed 0.64 V of Vgs at 5 uA. The tail
   sat 31 mV under Vdsat at tt and 64 mV under at ss_hot (headroom bench).
   A 32/1 pair in weak inversion over a 2/2 tail (7 uA at tt) leaves 83 mV at
   ss_hot, the least of the locked corners. The loop's systematic offset
   fell from 2.2 to 1.5 mV at ss_hot with it.

idac current read in a transient
   Slow capacitive currents on the supply put the idac's current 3 uA off.
   The bench reads it from the operating point.

Vectors lost between analyses
   Vectors made with ``let`` belong to the analysis that was current, and go
   when it is destroyed. The vga_ac bench keeps its results in the constants
   plot.

Post-amplifiers and loops
-------------------------

Mute pair starved pa2's tail
   At 10/0.5 um the balanced mute pair needed 1.43 V of Vgs, so the tail
   node fell to 0.2 V and the output common mode rose 25 mV in mute. At
   24/0.5 um the tail sits at 0.47 V and the shift is 2.3 mV (pa_mute, tt).

Degeneration that added offset
   One short 5.73 um resistor on each side of the mute pair mismatched more
   than the pair it degenerated. Four long resistors in parallel a side fixed
   it.

Load mismatch in mute
   The load resistors alone gave about 1 mV sigma in mute, 1.2 mV with the
   pair. A PMOS equaliser across pa2's outputs, on only in mute, brings it to
   0.25 mV sigma (pa_mute, 20 samples, tt). The degenerated balanced pair is
   still there, so the operating common mode is kept.

DCOC loop gain of 11
   The DCOC preamplifier at L = 2 um ran at gm/Id of 10, which left 25 mV at
   pa2 for a 170 uA offset step. At 44/0.5 um the loop gain is about 21 and
   12.7 mV is left (dcoc_loop, tt).

Proportional DCOC over the offset row
   With a loop gain of 18 to 21 the DCOC left up to 7.83 mV at the slicer
   input, and 5 of 20 samples missed the 4 mV row (front_offset, tt,
   extracted VGA, schematic DCOC). A resistor-loaded preamplifier cannot give
   much more gain. The DCOC is now an integrator, so what is left is its own
   offset: 1.15 mV worst and 0.48 mV sigma, with 101 uA of range left (same
   bench, 20 samples).

Diode clamp on the integrator
   A single-stage integrator's output is a high-impedance node, and an LVT
   PMOS diode pair across it leaks too early. Sized to clamp 15 uA at
   0.45 V, it passes about 70 nA at the 0.15 V that a 170 uA correction
   needs, a conductance as large as the stage's own, and at ss_cold the same
   pair clamps only near 0.65 V (diode sweeps, tt and ss_cold, schematic).
   The clamp is instead the tail of a resistor-loaded limiter inside the
   integrator. It bounds the output pair's drive at 0.25 to 0.34 V, where the
   pair steers 195 to 203 uA (dcoc_loop, overload, five corners, schematic).

Integrator rang at 13 MHz
   The integrating capacitors close round both stages, and that inner loop
   crossed at 93 MHz with no phase margin (loop-gain deck with the
   capacitors driven apart, tt, schematic). After hold was released, pa2's
   output rang at 13 MHz by +-3 mV (dcoc_loop, tt, schematic). The AC
   response of the closed integrator had looked flat, which says nothing
   about a loop that is unstable. 1.27 pF across stage 1's outputs gives
   about 65 degrees at 7 to 10 MHz at all five corners, and the ripple with
   the loop settled is below 1 uV (dcoc_loop, schematic).

Peaking from the DCOC's noise filter
   130 kohm a side with 1.07 pF across the output pair's gates put the
   filter's pole near 0.5 MHz and 0.92 dB of peaking into the closed-loop
   response (dcoc_loop, tt, schematic). 18 kohm moves the pole to about
   1.9 MHz and the peaking to 0.27 dB at tt and 0.37 dB at ss_cold. The slicer
   noise is 1.620 mV rms against 1.614 mV with the lower pole and 1.647 mV
   with the proportional DCOC (front end .noise, code 56, tt, extracted VGA,
   schematic DCOC).

Offset of stage 1's loads
   LVT loads that carried the input pair's whole current gave 0.81 mV sigma
   at pa2's output, 0.6 mV of it from the loads (dcoc_loop's circuit, op,
   30 samples, tt, schematic). LVT PMOS matches about half as well as
   standard-Vt at equal area. Standard-Vt bleed sources now carry half the
   current, the loads and the input pair are larger, and the sigma is
   0.46 mV (same run). An earlier figure of 0.38 mV came from an open-loop
   deck whose DC servo held the limiter tens of mV off balance, which biased
   the reading. The offset is read in the loop.

Precharge switch off at ss_cold
   A standard-Vt PMOS across stage 1's outputs, which sit at 0.86 V at
   ss_cold, did not turn on, and 7.07 mV of correction was left after
   precharge (dcoc_loop, ss_cold, schematic). An LVT switch clears it to
   below 1 uV.

Hysteresis in the comparators
   A NAND SR latch directly on the StrongARM outputs loaded them according
   to its own state and gave +-3 mV of hysteresis in pdcomp, and +-40 mV in
   the first slicer. Inverters between the latch and the SR latch removed it.

pdcomp kickback rectified in pkdet
   About 40 mV of common-mode kickback reached pkdet's hold capacitors, and
   the weak-inversion followers turned it into a threshold shift. Sampling
   switches in front of the comparator starved its gates. The fix is a
   cascoded gain stage (about 9.5) inside pkdet ahead of a small pdcomp.

Replica length
   A replica at L = 8 um against a detector at L = 4 um sat 10.6 mV off. The
   replica uses the same L, with eight times the width and current.

Regulated swing spread
   The first pkdet and pdcomp pair spread the threshold by 6.0 mVppd sigma
   (6 % of S at 3 sigma). A larger replica, larger sinks and divider, and the
   gain stage bring it to 3.62 mVppd sigma, 3.6 % at 3 sigma
   (pkdet_offset, 20 samples, tt).

Clocked path
------------

Trim switches on the StrongARM's internal nodes
   Each switch added code-dependent load to those nodes, where 0.2 fF moves
   the threshold by 7.6 mV, so the trim was large and not monotonic (codes 32
   and 63 gave one threshold). A static trim current into the same nodes
   lowered their reset level and reversed the trim's sign. The trim now
   drives a separate small pair on those nodes.

Slicer offset beyond the trim range
   A 2/0.15 um input pair gave 35 mV sigma in 20 samples, because the latch
   NMOS pair refers to the input at full weight. An input pair of 4/0.2,
   latch NMOS of 3/0.3 and a trim pair of 2/0.54 give 11.2 mV sigma, so the
   +-42 mV trim covers about 3.5 sigma (slicer_trim, 20 samples, tt).

Kickback through the trim pair
   Unequal parasitics on the two trim DAC outputs turned clock kickback into
   a few mV of offset. About 34 fF of MOS capacitance on each output
   balances them.

Slow StrongARM reset
   With the wire estimates in, the 0.84 um reset PMOS left a residue and
   3 mV of hysteresis. Resets of 1.2 um remove it.

Trim DAC reference
   The first trim DAC mirrored vbn with devices of other sizes than the unit
   device. It now mirrors one unit device through a 10:1 PMOS mirror. A 4/1
   PMOS diode held the unit device's Vds at 0.23 V, and a 10/1 diode gives
   0.42 V.

Divider reset
   A reset that was only synchronous let the outputs toggle at start-up
   before it took hold. Reset is now asserted at once through a NOR and
   released through a two-stage synchroniser on the falling edge of ck.

Lane bench
----------

Eight CPU minutes for the lane deck
   The first whole transistor lane took 475 CPU seconds for 192 bits at tt.
   A print step of 2 ps in ``tran`` also caps ngspice's time step at 2 ps.
   With 10 ps the time step follows the circuit, and the deck took 134 s,
   with the eye height 0.1 % and the capture margin 0.1 ps away from the 2 ps
   run.

Floating reset in the gain runs
   The first gain-against-code runs instanced the whole lane with rst_n and
   the clocks left open. Every operating point then went through failed gmin
   and source stepping, and 17 codes took 54 s. The gain, response and
   operating-point runs now use the front end with both slicers held as
   loads, and take 2 to 9 s each.

Trim runs in one ngspice session
   Three transients in one session, with ``alter`` on the trim sources in
   between, left the behavioural clock buffer's outputs stuck low after the
   first run, so no slicer decision was read. Each trim code now runs in its
   own deck.

Swing twice the target
   Picking the code by the front end's gain at 100 MHz alone put 617 mVppd at
   the slicer input instead of 300 mVppd (lane, tt, pa and the blocks before
   it in transistors), because the post-amplifiers' peaking and the
   aggressors' crosstalk add to the swing. The bench now takes the complex
   response from each line to the slicer input in ac runs, superposes the
   three PRBS streams through them, and corrects the code twice. The
   predicted swing was 297 mVppd against 294 mVppd in the transient.

Compression read before the code settled
   The swing run stepped the code and the line swing every 137 bits and read
   S over the 127 bits that followed the first 10. The front end takes about
   15 ns to settle after a step of 25 codes, and at ss_hot the extremes of
   the 120, 250 and 500 mVppd segments fell 10 to 18 bits after the step,
   where the swing over 10 bits was 305 to 390 mVppd against about 300
   mVppd later on. The run also read other bits than the superposition that
   it was divided by (the aggressors' alignment moved the linear S by 0.97 to
   1.005). compression_250 and compression_500 read 1.26 and 1.29 where the
   settled figures are 1.05 and 1.07 (ss_hot). The run now plays only the
   pieces of the stimulus that hold each swing's predicted extremes, each
   with 12 bits of history and 32 bits after a code step (within 0.3 % of 56
   bits), and reads S on the same bits as the superposition.

Breakpoints in the detector's drive
   The detector's drive was a PWL source with four corners a UI. ngspice cuts
   its step after every breakpoint, so the 1.6 us run took about 65000 steps
   of 19 ps and 250 CPU seconds. The drives of the detector and swing runs are
   now B sources whose pwl of time sets no breakpoints, which took both runs
   to about half their CPU time with their figures within 1 % (ss_hot).
   The staircase also lost its top level and most of its last, which no
   corner reached or read.

Readings weighted by the solver's steps
   The detector's means of pk - ref over each level, the drive's gain and the
   droop were taken over the run's own time points, which bunch where the
   solver shortens its step. With the step changed, the flip read 1 % lower at
   tt on the same circuit. Every column is now read on an even 10 ps grid, and
   the runs before and after the change agree within 0.12 %. The new reading
   puts the flip 1 % above the old one (307.5 against 304.4 mVppd, tt).

Main job failed on an open row
   ``signoff sim`` exits 1 while any row of the bench is open, and the
   agreement row stays open until the model exists, so ``make lane`` stopped
   before copying the eye. For a while the target went on past the sim. Every
   row of the lane bench is met now, so the target runs the sim as a plain
   step again and fails when the bench does, before it copies any plot.

Start-up and common mode
------------------------

Coupling network stuck high
   With a 1.6 V line common mode the pads were still at 1.49 V 40 us after
   power-up (startup, tt), because vcmref could only sink its 50 uA standing
   current. A second loop now drives an NMOS sink (xmpull) that turns on 23 to
   31 mV above the set point and sinks 2.4 to 4.4 mA over the corners. The
   pads settle in 10 to 16.3 us (startup, all four corners).

Tail current off its unit
   A 10/1 tail in vcmref drew 69 uA instead of 50 uA, because an L = 1 um
   device carries more current than the 5/0.5 unit at the same W/L. It is
   7.2/1, the length of the shed device it is ratioed to.

Both output stages on at rest
   A half-size current copy with a short shed device moved the copy ratio over
   the corners, so at ss_hot both the source and the sink stage conducted at
   rest (225 uA), and one mismatch sample at tt reached 607 uA. The copy now
   equals the fold diode and the shed has the tail's length. The shed ratio of
   0.62 trades the sink's turn-on margin (about 4 sigma at ff_cold) against
   settling (25 us in the slowest of 20 ss_cold samples).

Phase margin lost to the copy
   The copy's gate on the fold node cut the main loop's margin from 67 to
   57 degrees at tt. A nulling resistor of 3.35 kohm brings it back to 64
   degrees or more at every corner.

Slicer offset
-------------

Trim found in mute sits near, not on, the zero in use
   The search stops at the first code with half the decisions or fewer, with
   mute set, so the trim can sit 1 to 2 mV from where the slicer turns with
   mute released. It bounds the trimmed offset near 3 mV (slicer_offset, 20
   samples, tt, worst 3.13 mV against 10 mV) and needs no fix.

Decisions flipping on a slow ramp
   With a 50 ps largest time step the slicers' decisions flipped back and
   forth on a slow ramp and the thresholds moved by 1.8 mV. At 20 and 30 ps
   they agree within 0.4 mV, so the deck uses 30 ps.

Peak detector
-------------

Flip point followed the bias current
   The replica's gate sat on a divider from pa2's common mode to vdd, so the
   threshold followed pa2's load drop, which the bias block's mismatch moves by
   9.4 % sigma. S spread 10.4 % sigma and moved -21 % to +15 % over the
   corners. The threshold is now a current set from a supply divider through a
   resistor above the replica's source, and S spreads 1.07 % sigma
   (front_offset, 20 samples, tt).

Replica body effect
   With the threshold at the replica's source, that source sits about 60 mV
   below the hold node at the flip, and its smaller body effect raised the
   flip by about 15 %. rt's length absorbs it.

Standard PMOS copies out of headroom
   A long pfet_01v8 needed 1.3 to 1.6 V of Vgs at 5 uA, so the threshold
   amplifier's output device sat in triode with a 2.3 mV error. LVT copies
   need 0.8 V.

Threshold loop ringing
   The 213 kohm threshold string puts a pole near 1.5 MHz, and a 50 mV supply
   step rang for 2 us. Half the amplifier's tail and an 800 um2 gate capacitor
   on the copies' gates give 16 % overshoot, settled in 1 us.

Flip point with the lane's stimulus
   pkdet was calibrated with a 1010 pattern. Driven by the lane's own stimulus
   (PRBS7 at 60 mVppd with both aggressors, model bench, tt), pd_high stayed
   low up to 520 mVppd, because a weak-inversion follower holds a soft
   maximum of the waveform, which PRBS7 with crosstalk reaches rarely. rt is
   now set for the lane's stimulus (flip near 300 mVppd at tt).

Gain-stage tail under Vdsat
   The pair's sources sit 0.14 to 0.25 V above vss, below the 0.22 V Vdsat
   of two vbn units at ss_hot, so the tail was 37 mV under Vdsat there and
   carried 84 uA instead of about 104 (headroom bench, ss_hot). An LVT pair
   bought only 50 mV and doubled the pair's current mismatch (0.26 to 0.57 %
   sigma, 20 pairs at the operating point, tt). The tail now runs at a tenth
   of the unit's current density, from a copy of the threshold current into
   a diode, with Vdsat of 60 to 87 mV. It keeps 57 mV at ss_cold, the least
   of the locked corners.

Slow hold node
   The hold node follows S with a time constant of 60 to 120 ns (model bench,
   tt), far longer than the 2 ns that a first plant assumed. The model reads
   the flip point on a slow triangle of swing, up and down so the lag cancels,
   and the logic blanks its observation after each code change.

Regulated swing falls with the line swing
   The hold follows something near the median of each clk250 cycle's peak.
   At 60 mVppd the aggressors' crosstalk is a large part of S and the cycle
   peaks spread (10, 50 and 90 % of the largest at 0.75, 0.83 and 0.95),
   while at 800 mVppd they hardly spread (0.94, 0.975 and 0.99). So S at the
   flip point falls as the line swing rises, and misses 300 mVppd +-10 % for
   most of 40 line swings from 60 to 800 mVppd. These are the model bench's
   detector figures with pkdet's new gain-stage tail, and S comes from the
   plant's regulated_swing over the 40 swings.

   ======  ======  =========  =============  ============  ===================
   Corner  Flip    Attack     Droop          S over sweep  Swings outside
   ======  ======  =========  =============  ============  ===================
   tt      307     100.5 ns   2.78 mVppd/ns  247 to 307    24 of 40
   ss_cold 295     92.1 ns    2.28 mVppd/ns  243 to 295    34 of 40
   ======  ======  =========  =============  ============  ===================

   In the plant the spread depends on the product of attack time and droop
   rate alone. Trading one against the other does nothing. On the typical
   plant the least S over the sweep, as a share of S at 60 mVppd, is 0.81
   for a product of 290 mVppd (today), 0.86 for 30, 0.88 for 10 and 0.95 for
   1. Holding +-10 % at every corner, with the flip point moving 295 to 307
   mVppd, needs a product near 10 mVppd, about 30 times smaller than today.

   pkdet cannot get there by sizing. Its followers work in weak inversion,
   where the hold's attack time constant is C nVt/I and its droop is I/C, so
   the product is nVt over the hold's sensitivity to S, whatever the droop
   current, the hold capacitor or the followers' width. At 300 mVppd a side's
   cycle peaks spread by about 15 mV between the 10 and 90 % points, less than
   nVt (about 35 mV), so the followers average the peaks instead of picking
   the largest. Gain in front of the
   followers divides the product by that gain, but it needs about 30 and a
   linear range past the largest peak. A detector that picks the largest
   peak directly needs an amplitude comparator at the data rate and a logic
   change, and is not built yet.

Logic
-----

Slow checker
   prbs7_check first computed its checks with bit loops inside always_comb, and
   Icarus took about 116 us a cycle. Vector expressions six bits at a time
   with $countones take about 11 us.

Checker counting calibration noise
   The checker ran from reset and counted the noise of the calibration mute
   (12 errors on a clean run). It runs only once ready is set.

Calibration against forced trims
   With the trim override set, the search stepped codes the slicers never saw
   and ended in cal_fail. Calibration is skipped while the trims are forced.

Coarse search ending a step back
   The reversal that ended the coarse search took a coarse step back, which
   left up to seven fine steps of walking. It now takes a fine step.

Loop regulating below the flip point
   The first AGC loop decided up when pd_high was high in any cycle of a
   period, so it settled where the detector only touches its threshold, 7 %
   below the flip point that the model measures (model bench, tt). It now
   decides by the majority of pd_high over the period and settles at the
   flip point.

First decision inside the detector's attack
   The detector's hold node is discharged during calibration and attacks
   with about 99 ns, so the first coarse window after mute could read a
   swing above the flip point as low, and the search first ran the wrong
   way. 315.7 mVppd took 1970 words, the worst of 40 swings from 60 to
   800 mVppd on the typical plant. The loop is now held at the start code for
   four blanking times after mute, and the worst of the same sweep is
   1348 words (logic bench, train_sweep).

Blanking at or above the update period
   A blanking written at or above the update period left no cycle to
   observe, so every decision read a majority of zero and the code ran to 0
   (300 mVppd with 255 words of blanking ended in agc_timeout). The loop now
   uses half the period in its place.

Logic timing
------------

The logic runs on clk250 (4.0 ns) and goes through the stock flow
(``flow/run.sh``, sky130hd), timed with a 5 % derate at the kit's ss 1.60 V
100 C and ff 1.95 V -40 C Liberty after the final extraction. The slow
Liberty is about 2.6 times slower than the typical one. With 0.82 ns of clock
to Q and about 1.5 ns of clock insertion, a cycle there leaves some 2.5 ns
of logic, three full-adder delays. Each run below is the whole flow, and
its figures are the flow's worst slack in ns (``6_corners.rpt``).

=== ========================================================= ====== ===== ===== =========
Run Change                                                    slow   typ   fast  fast hold
=== ========================================================= ====== ===== ===== =========
1   the logic as first written, the kit's full-adder map      -14.20 -5.31 -1.66 0.01
2   AGC update over four cycles, PRBS count after its word,   -3.53  0.16  0.86  -0.10
    adders left to ABC
3   time-outs by equality, register bus registered on entry,  -1.95  0.82  0.89  0.14
    ABC's area script
4   AGC majority and period end registered ahead, accumulator -0.09  0.84  0.91  0.09
    in halves, window in stages, PRBS count pipelined,
    counters in halves, controls from flops
5   PRBS hunting a cycle after its word, bit counter in 7-bit 0.07   0.81  0.89  0.12
    segments
6   AGC run and window counts registered ahead, the flow at a -0.01  0.87  0.92  0.14
    fixed four threads
7   read address decoded on entry                             0.14   0.87  0.93  0.10
8   shaping search, its registers, rc_high and shape ports    0.10   0.86  0.92  0.16
9   shape reset to 0, from reset-type flops                   0.11   0.84  0.91  0.14
10  gain range, loss of signal, first-decision hold, held     -0.05  0.86  0.92  0.12
    blanking
11  TRAIN and READY as flops for the new logic, its counts    0.03   0.89  0.94  0.10
    cut at 8 bits, the held blanking on a registered period
12  as 11, with the control bits that reset to 1 held         0.05   0.89  0.95  -0.12
    inverted in reset-type flops (not kept)
=== ========================================================= ====== ===== ===== =========

Single-cycle AGC update
   The first loop decided, stepped the saturating 12-bit accumulator and
   updated the settling window's minimum, maximum and span in one cycle,
   18 ns at the slow corner. The update now runs over several cycles (Logic,
   AGC loop), which the loop's update period of 32 words or more never
   notices.

Compares as majority-cell ripples
   ABC's speed script mapped every compare into a ripple of majority cells,
   0.68 ns each at the slow corner, whatever its delay target. The area
   script maps them to two-level gates. It ripples wide incrementers instead,
   so every counter that the slow corner sees is cut into parts of 7 or
   8 bits whose carries are registered.

Slack that moves between runs
   Run 6 lost 0.08 ns against run 5 for a change that shortened a path, so
   small slack at the slow corner follows placement more than logic. To keep
   the result from depending on the machine, ``flow/run.sh`` fixes four
   threads instead of taking the core count, and two separate runs of run 6
   gave the same slack to the picosecond. Run 7 leaves 0.14 ns.

Shaping output from reset-type flops
   Run 8 added the shaping search (Logic, Shaping search), whose own paths
   are a few gates long, but the shape port came out worst at 0.10 ns. Its
   flops reset to code 3 and so mapped to the kit's set-type flop, whose
   clock to Q there was 1.26 ns against about 0.8 ns for the reset-type
   flop, on a port budgeted at 20 % of the period. Run 9 resets shape to 0,
   which puts the port at 0.35 ns and the search's own paths at 0.56 ns. The
   worst paths are then the PRBS7 error counter's saturation into the read
   data (0.11 ns) and the counter's low part (0.12 ns). Neither cone holds
   any of the new logic, so we take the 0.03 ns lost against run 7 as
   placement.

Range and LOS on the state decode
   Run 10 added the gain range, the loss-of-signal flag and the first
   decision's hold (Logic, AGC loop). Their enables read the sequencer's
   READY decode and agc_code's port flops. The extra loads put the decode,
   already on the path into the PRBS7 error counter's carry, at -0.05 ns,
   and before routing agc_code[7], a set-type flop, had gone to -0.13 ns on
   its second load. Run 11 gives the new logic flops of its own for TRAIN
   and READY, takes the code ahead of the port flops, cuts its word counts at
   8 bits with a registered carry and compares the blanking against a
   registered period. Its worst path is then agc_code[7] at 0.03 ns, and the
   new logic's own paths have 0.28 ns or more (OpenSTA on the routed
   netlist, slow Liberty).

Set-type port flops
   Run 12 held agc_code[7], trim_a[5] and trim_b[5] inverted in reset-type
   flops, as was done for shape, and gained 0.03 ns of setup, but the new
   placement left the register bus input reg_addr[3] 0.12 ns short of hold
   at the fast corner. We kept run 11, whose RTL is the one in the tree.

Worst-case eye
--------------

The eye row asks for 25 % of S from peak-distortion analysis at 60 mVppd with
both aggressors at 800 mVppd, worst over the aggressors' phase. The first
front end gave -10.8 % at tt and -21.3 % at ff_cold (model probe, offset limit 10 mV,
schematic): V 170.8, I 45.8, X 115.7, O 20, N 25.2 mV at tt. Three attempts
were made, each probed at the four locked corners with ``front_ac`` checked
alongside.

==========  =============================================  ======  ======  =======  =======  ===========
Attempt     Change                                         tt      ss_hot  ss_cold  ff_cold  bw_min_ghz
==========  =============================================  ======  ======  =======  =======  ===========
none        plan: 4 dB of PA boost at 1 GHz                -10.8   -8.7    -5.0     -21.3    2.72 to 4.27
1           MIM load capacitors, boost moved to 0.4 GHz    16.7    10.7    15.4     5.0      1.22 to 2.34
2           NMOS-gate load capacitors, tuned at 4 corners  17.3    15.4    18.2     13.1     1.26 to 2.01
3           pa1 narrowed to 16 um, shaping re-tuned        18.9    15.9    18.8     15.4     1.24 to 1.97
==========  =============================================  ======  ======  =======  =======  ===========

Figures are eye_pct in %. After attempt 3 the DCOC's preamp got an output
capacitor, which took the noise at tt from 2.03 to 1.50 mV rms; the model
bench then gives the figures in the README.

The far-end crosstalk behaves like the derivative of the victim's pulse (a fit
gives 21 to 24 ps an aggressor, 3 % residual), so its share of the victim rises
by 20 to 30 dB a decade and bandwidth and peaking trade X against I. A first
estimate put the ceiling before O and N at 29 to 30 % for real poles and zeros,
with no script behind it. The shaping probe below replaced it with figures at
five corners, and the row was left out of reach after attempt 3 with O at
20 mV.

The second stage went at the terms that those attempts had left alone: the
offset, the shape over the corners, and a shaping trim. The eye budget was
redefined first (eye_pct over the regulated swing, each aggressor over its
own PRBS run limit at its own worst phase), which on its own changed little.

==========  ==========================================================  ======  ======  =======  =======
Attempt     Change                                                      tt      ss_hot  ss_cold  ff_cold
==========  ==========================================================  ======  ======  =======  =======
3           as above, O = 20 mV (CI run of 5975fa9)                     21.3    16.5    19.1     17.9
4           integrating DCOC, front_offset row at 2 mV, so O = 4 mV     27.7    22.6    25.3     24.7
5           fixed shaping (probe, best filter and best pa sizes)        none    none    none     none
6           shaping trim set by the RC calibration                      27.6    25.6    26.7     28.4
==========  ==========================================================  ======  ======  =======  =======

Figures are eye_pct in % from the model with the VGA extracted. Attempt 4 is a
``signoff run`` of the lane's configuration at dee1019 (the new budget, no
trim). Attempt 5 is the shaping probe (Shaping over the corners, below), which
found no fixed shaping to build: the best fixed filter reaches 30.6 % before O
and N at its worst corner against the 31.0 % that ss_hot needs, and the best
fixed pa sizes 29.2 %. Attempt 6 is the model bench at 9063754 at the four
locked corners, with the shaping code that the calibration keeps there (1, 0,
0 and 3), and meets the row at every corner. ``signoff run`` in the
clean-clone CI run of 85b195e gave the same four figures. ss_hot keeps the least margin,
because the trim's wider bandwidth there raises the noise to 2.21 mV rms (N =
15.5 mV).

The eye is read against S, the regulated swing that superposition gives for
the lane's stimulus at the logic's code, and each aggressor's runs are bounded
by its own PRBS order (9 and 11). ``decision_mv`` is the eye as the slicers see
it: their trimmed residual (the offset_trimmed row's 10 mV) costs twice its
size, and their noise adds to the front end's in power. The slicers' noise is
estimated from the StrongARM's integration phase, sigma^2 = 4 k T / (gm T_int),
with gm slicer A's input device averaged over T_int, and T_int from the clock's
rising edge to the x nodes' common mode falling 0.5 V, about where the latch's
NMOS turns on. The threshold run gives T_int = 26 ps and gm = 0.82 mS at tt
(0.88 mV rms), and 38 ps and 0.61 mS at ss_hot (0.95 mV rms).

Peaking against crosstalk
   The PAs' 4 dB of boost at 1 GHz amplified the neighbours' far-end
   crosstalk, which rises faster than the channel loss, more than it removed
   ISI. The pair now peaks by 1.5 dB at 0.4 GHz and rolls off at 1.6 GHz.

MIM load capacitors spread the bandwidth
   MIM capacitors and the poly loads both run high at ss, so the first load
   capacitors gave 1.22 GHz at ss_hot and 2.34 GHz at ff_cold. NMOS gates in
   inversion move under 1 % over the corners and bring the spread to 1.6 to 1.

Noise ten times the plan
   The noise at the slicers was 3.6 mV rms at tt. The DCOC preamp's 24 kohm
   outputs carried noise up to about 60 MHz, beyond the loop's reach, and at
   code 70 both pairs of each Gilbert cell carry current. pa1 now gives 3 dB
   less, so the VGA runs at higher-gain codes, and a 1.8 pF capacitor across
   the DCOC preamp's outputs takes the noise to 1.50 mV rms (tt).

Noise summary counted twice
   ngspice's noise summary lists each device's integrated noise and one entry
   for each of its generators, so summing every entry overstated the total by
   the square root of 2. The model now reads ngspice's own integrated total
   (``onoise_total``) and sums nothing itself.

Shaping over the corners
------------------------

With O at 8 mV and N at 11 to 14 mV, the eye row needs an opening before O
and N, (V - I - X) / S, of about 33 % at every locked corner. The front end
gives 32.5 % at tt, 28.3 % at ss_hot, 30.0 % at ss_cold, 29.5 % at ff_cold
and 31.9 % at ss_low_rc (shaping probe, extracted VGA). ss_hot loses to ISI
(I = 46.3 mV) and ff_cold to crosstalk (X = 96.7 mV). The bandwidth row
leaves little room, with 1.219 GHz at ss_hot (front_ac, extracted VGA). The
probe (``make shaping``, doc/shaping.rst) applies 550 filters of one real
zero and two real poles to the three lines' responses at each corner, with S
rescaled to 300 mVppd.

No fixed shaping reaches 33 %
   The best filter at fixed frequencies (zero 0.8 GHz, poles 1.2 and
   1.8 GHz) gives 30.8 % at ss_hot and 30.6 % at ff_cold, and the best one
   whose frequencies follow the poly resistance gives 30.2 % at worst. Set at
   each corner, the shaping would reach 33.2 % at ss_hot and 34.4 to 35.9 %
   elsewhere. The two ends want opposite changes: ss_hot's best filter (zero
   0.76 GHz, poles 1.52 and 1.95 GHz) lies about 2.3 dB above ff_cold's (zero
   0.8 GHz, poles 1.2 and 1.2 GHz) at 1 GHz and 4.4 dB above it at 2 GHz,
   while the poly resistance, 18 % above tt at ss_hot and 16 % below it at
   ff_cold, moves the load poles the other way. Only a shaping trim set by
   corner can come near the row (shaping probe, all five corners, extracted
   VGA). It is now built (Shaping trim and RC calibration, below).

pa1 and pa2 sizes trade ss_hot against ff_cold
   Load capacitance alone moves the two ends against each other: pa2's at
   wcl=40 gives 26.8 % at ss_hot and 30.6 % at ff_cold, and pa1's at wcl=20
   gives 30.0 % and 25.1 %. More RC degeneration in pa2 peaks 0.3 to 0.8 dB
   more at ss_hot than at ff_cold between 1 and 2 GHz (line to slicer,
   against the response as built at the same code), because its MIM
   capacitor runs high together with the poly. It is the only change found
   to help both ends. The best variant below raised the worst corner from
   28.3 to 29.2 %, short of the 30.6 % that the best fixed filter promises.
   It costs 2.9 dB of gain at code 0 (front_ac, ss_hot), so the codes at
   60 mVppd fall by 15 to 20 and S at ss_low_rc's code 0 falls from 256 to
   183 mVppd. None was taken.

   ======================================  =====  ======  =======  =======  =========  ===========
   Variant                                 tt     ss_hot  ss_cold  ff_cold  ss_low_rc  bw, ss_hot
   ======================================  =====  ======  =======  =======  =========  ===========
   as built                                32.5   28.3    30.0     29.5     31.9       1.22
   pa2 wcl=40                              31.7   26.8    28.7     30.6     31.7       1.11
   pa1 wcl=20                              32.3   30.0    31.4     25.1     30.8       1.40
   pa2 ldeg=3.0 wcs=30 wcl=36              32.8   29.4    30.9     29.1     31.8       1.29
   pa2 ldeg=4.0 wcs=26 wcl=32, pa1 wcl=40  32.3   29.2    30.6     29.2     31.3       1.28
   ======================================  =====  ======  =======  =======  =========  ===========

   Figures are (V - I - X) / S in % (``make shaping-variant``, extracted
   VGA). bw is the probe's estimate of front_ac's least bandwidth in GHz,
   which front_ac gave as 1.277 GHz for the last variant (ss_hot).

Decks run by hand stopped on pa1's equaliser
   ngspice run outside signoff on signoff's header and netlist stopped in
   the BSIM4 parameter check (Vsat not positive at 105 C in pa1's 0.5 um
   PMOS fingers), because the kit's compatibility mode (``set
   ngbehavior=hsa``) comes from the .spiceinit that signoff writes. A run by
   hand needs SPICE_USERINIT_DIR set to a folder holding the same lines.

Probe grid too slow
   Peak distortion takes 0.55 s a filter, most of it in the aggressors'
   run-limited sums over 65 sampling phases and 32 edge offsets, so a first
   grid of 2040 filters of each kind would have taken 37 minutes a corner.
   The grid now holds 550, in steps of 12 to 17 %, and reads S by
   superposition alone, about 10 minutes a corner.

Shaping trim and RC calibration
-------------------------------

Both post-amplifiers carry a shaping trim that the lane sets once after reset
from an on-chip RC measurement. A 2-bit code on sh0 (LSB) and sh1 switches
load capacitance onto each output and part of each degeneration capacitor
across the sources. Code 0 is the least capacitance and the fastest shaping.
rccal holds a replica of the load pole: a res_high_po_5p73 resistor, the
loads' type, discharging NMOS-gate capacitors that the same code switches.
Its decision leaves the lane as rc_high on a second pdcomp, with pd_high's
timing. After reset the logic sets codes 3, 2, 1 and 0 in turn, waits 8
clk250 cycles at each and counts rc_high over the next 16, and keeps the
first code with fewer than 8 highs (0 if none). High resistance therefore
keeps less capacitance.

=========================  ================================  ================================
Part (each side)           pa1                               pa2
=========================  ================================  ================================
Fixed load capacitor       NMOS gate W=6.7 L=1               NMOS gate W=6.7 L=1
Switched load, sh0 / sh1   W=11.5 / 23, switches W/4         W=11.5 / 23, switches W/4
Fixed degeneration MIM     60 x 60 um                        39 x 39 um
Switched MIM, sh0 / sh1    2 x 21.6^2 / 2 x 30.5^2 um^2      2 x 12.8^2 / 2 x 18.1^2 um^2
Degeneration at code 0, 3  as 60^2 and 80^2 um^2             as 39^2 and 50^2 um^2
=========================  ================================  ================================

A switched load is a gate on the output over its own channel node, which an
NMOS switch ties to vss. A closed unit of W=16 gives 125 fF and an open one
35 fF, because the gate then sits in series with the channel node's junction
and depletion capacitance. The fixed part is sized with that in, so that
code 0 loads each output about like a fixed W=16 capacitor and code 3 like
W=40. A switched MIM bit runs from one source through an NMOS switch to the
other, one for each direction, and blocks DC, so the mute offset and the
common modes do not see the code.

pa1 and pa2 from a VGA stand-in (pa_ac, tt, schematic), with the pair as it
was before the trim in the last row. The output common modes stay at
1.560 V (pa1) and 1.544 V (pa2).

======  ===============  ===============
Code    Gain at 100 MHz  -3 dB bandwidth
======  ===============  ===============
0       6.68 dB          2.31 GHz
1       7.00 dB          1.79 GHz
2       7.28 dB          1.45 GHz
3       7.53 dB          1.22 GHz
before  7.06 dB          1.65 GHz
======  ===============  ===============

rccal runs every clk250 cycle, with t = 0 at clk250's rising edge:

===================  ======================  ==================================
Phase                Window                  Set by
===================  ======================  ==================================
Precharge rc to vdd  0.75 to 1.75 ns         clk250 high, clk500 low
Discharge            1.75 to 2.75 ns         clk500 high, clk250 as latched at
                                             clk500's falling edge
Track rep and ref    2.75 to 3.75 ns         clk500 and clk250 low
Hold                 3.75 ns to the next     pdcomp decides at 4 ns
                     track
===================  ======================  ==================================

ref is 0.6 of vdd from five equal res_high_po_0p69 legs, so the threshold is
R times C of about 1.9 ns against a 0.95 ns discharge. rc holds 1.11 pF at
code 0 with rep's hold capacitor and 0.12 pF more each step (tt), about 11 %
of R times C a step. That step is smaller than the load poles' (20 to 29 % a
code in the table above), so the code kept moves the poles further than the
poly resistance does, which is what the probe asked for: higher poles at slow
corners and lower ones at fast corners than at tt.

Codes kept (rccal bench, schematic). The margin is the replica's distance to
the nearest threshold as a share of R times C, read from rep, ref and rc 20 ps
before the decision, and in mV of rep less ref on the code beyond it:

==========  ====  ======  ==========================  =================
Corner      Code  Margin  rep - ref, codes 3 to 0     rccal's current
==========  ====  ======  ==========================  =================
tt          1     5.3 %   84, 29, -30, -102 mV        340 uA
ss_hot      0     11.7 %  148, 106, 55, -4 mV         295 uA
ss_cold     0     10.9 %  143, 101, 52, -2 mV         294 uA
ff_cold     3     3.1 %   -18, -80, -154, -241 mV     400 uA
ss_low_rc   2     2.6 %   13, -37, -96, -168 mV       348 uA
ff_hot      1     3.6 %   92, 43, -19, -90 mV         323 uA
ff_high_rc  0     3.9 %   137, 84, 22, -51 mV         339 uA
==========  ====  ======  ==========================  =================

front_ac picks its code with the same circuit and rule before its AC sweeps
(front_ac, extracted VGA):

==========  ====  ==========  ==================  =====================
Corner      Code  bw_min_ghz  Gain, codes 0/255   dB-linear span
==========  ====  ==========  ==================  =====================
tt          1     1.62        17.95 / -26.18 dB   44.5 dB
ss_hot      0     1.60        17.99 / -23.39 dB   40.4 dB
ss_cold     0     1.67        18.26 / -32.16 dB   44.6 dB
ff_cold     3     1.52        18.51 / -26.07 dB   44.9 dB
==========  ====  ==========  ==================  =====================

The eye before O and N at the code kept (shaping probe, ``make shaping``,
doc/shaping.rst, extracted VGA). The last column is what the eye row's 25 %
needs with O at 4 mV and N at 7 sigma of the front end's noise, and the one
before it the figure with no trim (shaping probe, as built before):

==========  ====  ======  ======  ======  ======  =========  ======  ======
Corner      Code  V (mV)  I (mV)  X (mV)  S (mV)  (V-I-X)/S  Before  Needed
==========  ====  ======  ======  ======  ======  =========  ======  ======
tt          1     205.5   19.6    87.0    302     32.8 %     32.5 %  30.2 %
ss_hot      0     203.0   23.6    84.5    299     31.8 %     28.3 %  31.0 %
ss_cold     0     205.9   21.3    88.1    304     31.8 %     30.0 %  29.9 %
ff_cold     3     204.2   21.9    83.4    299     33.0 %     29.5 %  30.0 %
ss_low_rc   2     174.4   21.0    71.1    257     32.0 %     31.9 %
==========  ====  ======  ======  ======  ======  =========  ======  ======

ss_hot keeps the least, 0.8 points. Variants of the fixed parts near the
chosen sizes gave 31.2 to 32.2 % there at code 0 (shaping-variant runs), and
none was taken.

The replica runs every clk250 cycle in service as well, and draws 0.29 to
0.40 mA (rccal bench), about 0.3 pJ/bit, which the lane's energy row counts.
Stopping it once the search has ended would need one more control from the
logic, and is left for a later change.

Replica read on pdcomp directly
   The first rccal put rc on pdcomp's pk input and discharged it while clk250
   was low, as planned. Every code read slow (16 highs of 16 at all codes,
   rccal bench, tt). rc is near vdd when pdcomp resets, and the comparator's
   large input device then holds its internal node down while the opposite
   output recovers. That output dips, the SR latch sets, and rc_high goes
   high in the low phase whatever the decision was. The comparator's inputs
   are now the held copies rep and ref, which stay near 1.1 V.

Kickback from unequal sources
   With rc on pk and ref on a 12 kohm divider, pdcomp decided rc low with rc
   50 mV above ref just before the edge (waveform, tt). Its evaluation pulls
   each input down by 0.15 to 0.4 V, more on the higher one, and rc was
   still falling during the 0.3 ns decision. Between
   equal sources pdcomp decides a 3 mV input right from 100 ohm to 100 kohm
   and 10 fF to 3 pF (own deck, tt). rep and ref now hold on equal
   capacitors behind equal gates. A code 2 mV from ref splits its
   decisions (5 highs of 16, ss_cold code 0), and 4 mV decides them all
   (ss_hot code 0, rccal bench).

Gates tracking a moving replica
   With the discharge running into the track phase, transmission gates of
   W=2/4 held rep 160 mV above rc, and W=4/8 gates on a smaller hold
   capacitor 70 mV (tt), a lag that follows the MOSFETs and not the poly. The discharge now ends
   at clk500's falling edge, a whole phase before the hold, and the W=4/8
   gates settle rep within 5 mV of the static rc.

Discharge window from clk500's duty
   The discharge lasts clk500's high phase, 961 ps at tt, 979 ps at ss_hot,
   934 ps at ss_cold and 973 ps at ff_cold (the discharge gate's pulse at
   half vdd, a copy of the rccal bench), so ss_cold reads about 5 % slower than its resistance says
   (1.114 of tt against 1.18 at ss_hot). The codes were placed from the
   replica's own readings at the seven corners, and ss_cold keeps code 0
   like ss_hot.

Open switch not open
   A switched W=16 gate capacitor keeps 35 of its 125 fF with its switch
   open (tt, own deck), 0.28 of the closed value, from the channel node's
   junction and depletion capacitance. The fixed capacitors are the smaller
   for it, and code 0 cannot go below 0.28 of the switched width.

Uneven binary steps
   sh1's capacitor drawn as one device of twice the finger width gave a step
   from code 1 to 2 of 9.3 % of R times C against 12.5 % from 0 to 1
   (rccal bench, tt), because its open-switch share differs. Both bits are
   now units of the same finger width, sh1's being sixteen fingers to sh0's
   eight, in the post-amplifiers and the replica. The step is then 10.1 %,
   near the 10.9 % that equal steps in capacitance give.

pa1's degeneration as a trim
   The fixed-size probe runs found pa1's degeneration capacitor as strong as
   any load: at 60 x 60 um against 70 x 70 it took ss_hot from 31.0 to
   31.9 % (loads W=16 both) and ff_cold from 29.5 to 27.1 %, and at 80 x 80
   ff_cold reached 31.4 % (loads W=40). pa2's capacitor at 50 x 50 gave
   ff_cold 32.6 % but ss_hot 29.0 %. Both are therefore switched with the
   code (shaping-variant runs, extracted VGA).

Calibration in front_ac
   front_ac runs the calibration with the whole front end in the deck, so
   every time step evaluates the front end too. The logic's 400 ns search
   took about 4.5 CPU minutes a corner and the bench 6.5 in all (tt).
   ngspice's device bypass saved 13 % and is not used. The replica is
   precharged every cycle and the transient has no noise, so the deck now
   takes two decisions a code, 20 ns each, and keeps the first code whose two
   decisions are both low. It keeps the same codes as the rccal bench at the
   four locked corners (front_ac, 1, 0, 0 and 3).

Regulated swing over the corners
--------------------------------

The AGC regulates where pd_high is high half the time, so S at the logic's
code follows the detector's flip point for the lane's own stimulus.

Flip point lowest at ss_hot
   With the replica at eight detector devices and eight units of the droop
   current, the flip was 323 mVppd at tt and 261 at ss_hot (model bench,
   schematic), and the lane regulated 258 mVppd at ss_hot (CI lane run),
   under the 270 of the regulated_swing_low row. Re-centring rt alone (l 36.5
   to 35.9) could not close it, because the corners spanned more than the
   +-10 % window. The first reading blamed the waveform's crest factor. A
   swap of waveforms showed otherwise: pkdet at tt flips at 307 mVppd on tt's
   slicer-input waveform and at 315 on ss_hot's, but at ss_hot it flips under
   227 on both (model bench's detector run, tt and ss_hot, schematic). The
   cause is the replica's current density. With no signal each detector
   device carries half the droop current and each replica device all of it,
   so hp sits nVt ln 2 above the replica's source before any signal: 23 mV
   at 27 C and 29 mV at 105 C, of a threshold of about 45 mV that does not
   follow temperature, so at 105 C far less signal is needed. The replica now
   carries five units, a ratio of 1.25, where the rising zero-signal term and
   the softer maximum at hot balance. pkdet alone on each corner's model
   waveform, its hold read against S, with the threshold re-centred, gave a
   full spread over the four corners of 31, 20, 10, 4 and 15 % for ratios of
   2, 1.75, 1.5, 1.25 and 1 (schematic). The chosen sizes flip at 300, 301, 293 and
   293 mVppd at tt, ss_hot, ss_cold and ff_cold (model bench's detector run,
   schematic).

Flip point read to a step
   The model read the flip where pd_high's duty crosses a half between two
   levels of its staircase. The hold's ripple is small against a level's
   step, so the duty goes from 0 to 1 across one step and the reading was
   the midpoint of the step, 24 mVppd wide, whatever the threshold: a 4 %
   change of rt moved it by 1 mVppd. The model now interpolates the zero
   crossing of the comparator's input pk - ref, averaged at each level, and
   fails when the duty does not cross a half at the same step or the next.

The detector's slope against S at the lane's stimulus (0.06 to 0.09 V/Vppd,
model bench) is a third or less of its slope for a steady input, so an offset
in pkdet or pdcomp moves the lane's regulated swing three to four times as
far as ``front_offset``'s steady-input figure says.

Drawn VGA
---------

AGC range outside the dB-linear window
   With M2 at w=4 the +-1.5 dB window of the front end's gain started 8 to
   13 dB below the gain at code 0 (8.5, 8.1, 8.6 and 3.1 dB against 16.2 to
   16.8 dB at tt, ss_hot, ss_cold and ff_cold, front_ac, schematic). The codes
   that the logic found at 60 mVppd (40, 50, 36 and 38) lay above its first
   code, in the knee of the gain curve, where the approximation's error moves
   the regulated swing and the loop's step. A wider idac span (three output
   units instead of two) left the window's top gain where it was, because the
   knee is in the gain against vctrl, not in the code map. Less degeneration
   in pa1 (ldeg=3.0) raised the gain by 0.5 dB and took the bandwidth to
   1.19 GHz at ss_hot. A narrower M2 moves the window up against the top of
   the curve: at 2, 1.5 and 1 um its top reached 12.5, 13.6 and 15.0 dB at tt,
   and the span at ss_hot fell to 43.3, 41.4 and 38.5 dB. M2 is now 1.25 um
   (the idac's replica fingers with it) and the loads 3.1 um long (500 ohm),
   which adds 1.4 dB: the window starts 0.8 to 2.2 dB below the gain at
   code 0, spans 40.4 to 44.8 dB, and the worst bandwidth was 1.24 GHz
   (front_ac, schematic VGA). The model bench's window_margin_db, the least
   distance of the codes for 60 and 800 mVppd from the window's ends, is 4.1,
   3.6, 4.5 and 4.6 dB at tt, ss_hot, ss_cold and ff_cold in the CI run of the
   finished change (model, extracted VGA and the wider peak detector below).

Bandwidth lost to the drawn VGA's wiring
   The extracted VGA has 16.7 fF of wiring on each of mp and mn, against the
   10 fF a side that the schematic assumed, and 11.6 fF on each output. Its
   worst bandwidth fell from 1.24 to 1.20 GHz (front_ac, ss_hot), just under
   the specification's 1.2 GHz. pa1's load capacitors went from wcl=37 to
   33, which gave back 1.25 GHz (front_ac, ss_hot, extracted VGA) at a little
   more of the neighbours' crosstalk at the slicers.

Flip spread on a new draw of samples
   swing_spread came to 0.0163 against its 0.0167 in the last run on the
   schematic VGA. The extracted VGA has more devices, so the same seeds drew
   new samples for every other block, and the figure became 0.0181
   (front_offset, 20 samples, tt). The old margin had been luck of the draw.
   Samples run with one group of devices at a quarter of its area showed the
   detector pair and its replica as the largest part, the current sinks as a
   small one, and a gain stage twice as large changed nothing. The detector
   pair and the replica are now twice as wide at the same currents: 0.0142.
   Their gates add about 0.12 pF a side to pa2's load, which took the worst
   bandwidth to 1.13 GHz (front_ac, ss_hot), so pa2's own load capacitors went
   from wcl=40 to 24 (1.24 GHz). The wider detector gains more from a swing,
   which lowered the flip point by 5 %, and rt is longer to put it back.

Row height set by M2 alone
   The layout script placed the NEG and level-shifter row from M2's width,
   the widest device there at w=4. At 1.25 um the 2 um devices beside it
   reached the vx bus and the tap strip below, and Magic found poly.7 and
   licon.1 errors. The row now takes the widest of its devices.

The layout keeps each Gilbert quad on one centroid: a row runs a_p a_n |
b_p b_n b_n b_p | a_n a_p, in 2-finger units with a shared drain, with a
dummy finger at each end tied to vss. The tail units of each cell alternate
ABBAABBAAB, and the second cell's half is the mirror image of the first about
the block's centre, where the M6 and M7 diodes sit. The PMOS copies M4 and M5
share a source diffusion with M3 beside M5, between vdd-tied dummies. mp and
mn jog to the second quad as mirror images, and the extracted capacitance of
each pair of nets agrees within 0.06 fF. Only the finger widths differ
between M6 and M7 (2 um) and the tails (4 um), so the 20 to 1 copy keeps a
narrow-width error that placement cannot remove. The AGC loop closes around
it.

Crossed corners
---------------

Gain short with low passives
   The front end's gain at code 0 follows the passives' corner: 18.0 to
   18.7 dB at the locked corners, 11.5 dB at ss transistors with low
   passives (ss_low_rc, 105 C, 1.71 V), where 60 mVppd gives S = 254 mVppd
   at code 0 and the logic never reaches ready (front_ac and ``make
   crossings``, extracted VGA). The termination's poly resistors take another
   1.2 dB from the lane there (line to pads, -6.56 against -5.36 dB at
   ss_hot).

   Stage gains at 100 MHz and code 0 (own decks on the extracted VGA) show
   where the 7.0 dB against ss_hot goes: 2.35 and 2.39 dB in the two Gilbert
   cells, 1.91 dB in pa1 and 0.38 dB in pa2. The resistors track each other.
   The bias's Rs (res_high_po_1p41) and the VGA loads (res_high_po_2p85)
   both fall by 24.5 to 24.8 %, and the constant-gm bias holds gm times Rs
   of its own device within 0.64 dB. The VGA does not use it at code 0,
   though. There vctrl is about 0.5 V, M2 passes under 1 uA, vx sits at
   6 mV, and M4 runs at full gate drive, so tail A is 698 uA at both corners,
   set by the PMOS and vdd. The pair's gm is then fixed (3.67 mS a side) and
   the cell's gain follows its load. The locked corners agree only because
   slow transistors come with high resistors there (tail A 613 to 698 uA
   with 552 to 582 ohm loads at ss, 1074 uA with 420 ohm at ff_cold). pa1's
   16/0.15 pair runs at about 45 uA/um, where gm/Id falls from 6.7 to 5.1
   as its tail rises, so its gm grows 13 % while its load falls 25 %.

   Three attempts, each run with front_ac at ss_low_rc and the four locked
   corners:

   ======= ======================================================== ========== ============== ============
   Attempt Change                                                   ss_low_rc  locked corners  worst locked
                                                                    code 0     code 0          span, bw
   ======= ======================================================== ========== ============== ============
   1       bias Rs built from 3.5 VGA load units (res_high_po_2p85)  11.4 dB    18.0-18.6 dB   40.3 dB,
                                                                                               1.24 GHz
   2       VGA tail A from a copy of vneg less the B tail            15.9 dB    17.3-20.3 dB   30.1 dB,
           (bias-referenced, M4 removed)                                                       1.24 GHz
   3       VGA loads in n+ diffusion (res_generic_nd, 494 ohm)      13.0 dB    17.1-18.8 dB   40.4 dB,
                                                                                               1.21 GHz
   ======= ======================================================== ========== ============== ============

   Attempt 1 changes nothing, as the operating points predict. Attempt 2
   spreads the locked gains by 3 dB and collapses the low end of the range:
   at ss_low_rc the span is 21.6 dB and the window's bottom only -4 dB, and
   at ss_hot and ss_cold the 800 mVppd code falls outside it. Attempt 3 meets
   the locked bars but gains only 1.6 dB at the crossing, takes ss_cold
   0.9 dB below the old range and the worst bandwidth to 1.213 GHz. None was
   taken. A repair needs a new level shifter and NEG whose tails are
   referenced to the bias, with the A and B tails still matched at code 255
   at every corner, and a pa1 at lower current density. The crossing stays
   open as out of reach for this front end, at its best figure of 11.5 dB at
   code 0 (S = 254 mVppd at 60 mVppd). Attempts 2 and 3 were run on a hand
   edit of the extracted netlist and were not drawn.

Gain range
----------

Range step short at ss_low_rc
   The crossing needs 6.7 dB more at code 0 from the high range. Legs beside
   the VGA's tails and a bypass of pa1's degeneration could not give that
   within the headroom rows. Each attempt was run on a front-end deck of
   operating points and 100 MHz gains at codes 0 and 255 (schematic, not
   kept), and the one taken on front_ac as well.

   ======= ==================================================== ========= ==========================
   Attempt Change in the high range                             ss_low_rc  Why not taken
                                                                code 0
   ======= ==================================================== ========= ==========================
   1       legs of 0.4 in both cells, one 16/0.15 switch         +3.4 dB   short, and pa1's tail
           across pa1's sources                                            25 mV under Vdsat
   2       legs of 0.6, a 24/0.15 switch from each source to     +4.1 dB   short
           the tail, pa1's steering switch 3 times as wide
   3       legs of 0.8                                           +4.7 dB   pa1's tail 0.5 mV over
                                                                           Vdsat at ss_low_rc
   4       first cell's legs 1.0, second cell's 0.6, bypass      +5.0 dB   taken (+4.9 dB on front_ac,
           switches 64/0.15                                                extracted VGA)
   5       first cell's legs 1.4                                 +5.3 dB   leg 49 mV over Vdsat at
                                                                           ss_hot
   6       pa1's tail a third larger (ntail=40)                  +0.1 dB   pa1's and pa2's tails out
                                                                           of saturation
   ======= ==================================================== ========= ==========================

   A bypass across pa1's sources gave only 0.9 dB at 100 MHz, because the
   degeneration capacitor already shorts much of the resistor there. The
   second cell's legs lower pa1's input as well as raising its own gain, so
   pa1's tail sets their share (54 mV over Vdsat at ss_hot with 0.6). The
   first cell's input sits at the line's 1.2 V, so its share is set by its
   own tail and legs. Tail current alone costs headroom in proportion to the
   gain it gives. The rest of the step would need the code-0 current to come
   from the constant-gm bias, whose current rises as the poly falls, and that
   is the repair already named under Crossed corners.

First cell's legs against the headroom row
   Attempt 4 was taken on the front-end deck's operating points, whose line
   common mode is an ideal 1.2 V. The headroom bench, which runs the whole
   lane with vcmref and the termination, found the first cell's tail 46 mV
   and its legs 42 mV over Vdsat at ss_hot in the high range (code 58). The
   first cell's legs went back to 0.6 of the tails, which keeps the tail 64
   mV over Vdsat there (headroom bench, ss_hot) and leaves a step of 4.3 dB
   at code 0 at ss_low_rc (front_ac, schematic VGA). The lane trains in the
   high range at ss_low_rc and carries data (make crossings), but it stays
   2.4 dB short of the step that 3 dB of window margin needs there.

vga_ac's operating point at ss_cold
   With the narrower legs, the direct Newton try of vga_ac's first operating
   point overflowed the DCOC's xhigh_po bodies at ss_cold and voided the run.
   vga_ac now skips it (option noopiter), as front_ac already did, and gmin
   stepping reaches the point.

pa1's tail at ss_low_rc
   pa1's tail was 10 mV over Vdsat at ss_low_rc, because its 40/0.15
   steering switch dropped 79 mV at 1.5 mA. pa1 now takes wsw=160, which
   brings the tail to 35 mV at code 0 and 59 mV without the DCOC's extra
   current. At code 255, where the VGA's outputs sit lowest, it is 1 mV
   under, and 25 mV under in the high range. The bias's current rises as
   the poly falls at this crossing, and every bias-referenced tail loses
   margin with it (pa2's tail keeps 8 to 19 mV there and was not changed).
   At the locked corners pa1's tail keeps 54 mV or more (ss_hot, high range,
   code 176).

DCOC range at the high gain
   The legs raise the VGA's offset current, and with the 200 uA output tail
   one sample of front_offset left only 50 uA of range at the high range's
   code 0 (tt). A 300 uA tail leaves 128 uA or more in every sample. It
   lowers the VGA's outputs by another 25 mV (tt) and moves the DCOC's corner from
   91 to 118 kHz at ss_hot (front_ac).

Planted faults
--------------

Faults that gave no value
   In the CI run of a37810b two planted faults were not counted as caught,
   because their runs gave no value instead of a failing one. With the trim's
   bit 4 swapped, two slicer_offset samples had their untrimmed threshold past
   the 46 mV end of the ramp at trim 32, and the deck stopped. The ramp at
   trim 32 now reaches 80 mV (5.2 mV/ns), and the fault reads 16 of 20 samples
   over the row's limit (slicer_offset, tt). With the idac's output resistor
   halved, the strong swings never settled and the model stopped on their
   missing regulated swing. An unsettled case now counts at the S where it
   stopped, so the training row fails with a value. Both faults were caught
   in the CI run of c958b58.

Faults that crashed instead of failing
   The slicer_offset deck stopped on a calibration with no crossing, so under
   the planted trim fault 2 of 20 samples gave no figure and signoff counted
   the run as an error, not a catch. Such a search is offset_cal's cal_fail,
   which leaves the trim at 0 or 63, so the deck now reads the residual there
   on a ramp of +-61 mV (13 of 20 samples then miss 10 mV, worst 22.9 mV). In
   the same way the model bench stopped at tt when the kept typical plant
   differed from its fresh runs, which any planted circuit fault causes; the
   difference is now the own row typical_plant.

CI time
-------

Gain range and the AGC in service over 30 minutes
   The clean-clone CI run of c958b58 took 40 min 41 s, against 29 min 51 s
   for df3db40. The lane's spec check took 1852 s and its planted faults
   577 s. The flow bench started 14 minutes in, behind the lane, front_ac,
   slicer_offset, model and logic runs that the specification's order puts
   first, and took 16.7 minutes among the transistor benches, 10.5 of them in
   global and detailed routing of the larger logic. The high range added a
   gain table at every 32nd code to each corner's plant, a second sweep to
   front_ac (every 8 codes, which cut front_ac from 375 to 607 s down to 370
   to 547 s a corner) and a fourth code to front_offset. The planted idac
   fault now trains all 40 swings, and the strong ones run to the time-out.
   The run before it (a37810b, red on two faults that gave no value) took
   35 min 21 s. Not tried yet: a cheaper row for the idac fault, fewer bits
   in the lane deck, and shorter swing-segment and detector runs.

The clean-clone CI run of 85b195e took 44 minutes 36 seconds on 8 cores:
1672 s for the lane's spec check and 996 s for its planted faults after it.
Three things made it long. The lane bench repeated every model run that the
model bench made at the same corner, about 450 CPU seconds a corner. The
flow, whose rows come last in the specification's order, started 15 minutes
in and took 13 minutes among the transistor benches. And the idac fault
reruns the model at four corners, two at a time, with every run of a corner
after the other.

Runs kept by content
   Both benches now send every ngspice run through a store in ``build/runs``
   (``sabagc/ngspice.py``), kept by the deck, the content of each file that it
   includes (comments aside, so the benches' differing netlist headers do not
   count), the start-up file and ngspice's version. A run on one thread gives
   the same log and tables for the same key, so the second bench reads the
   first's runs back, and a second identical run waits on the first's lock
   instead of repeating it. In the CI run of 00b7383 the model benches read
   back every run of the plant that the lane benches had made. The key holds
   only the subcircuits that the deck's instances reach, and the start-up
   file without its source path, which names the project's folder. A planted
   fault in the idac then leaves the runs without it (the RC calibration,
   the slicer thresholds, the NEG) to be read back in the fault's copy of
   the build.

Runs side by side
   The model's runs that need nothing of each other go three at a time, and
   the gain table is split in three. In the faults that halved the idac
   fault (491 s against 996 s, CI run of 00b7383). The lane bench did the
   same at first, but it starts while signoff fills every core, and its
   extra runs slowed front_ac to 5 to 8.5 minutes, which held back the
   flow. The lane bench now runs its model one run after another.

KLU where it pays
   With KLU in place of the sparse solver, front_ac's operating points after
   its calibration transient took half the time at ss_cold (213 s against
   426 s for the deck, gains within 0.003 dB), and the lane deck an eighth
   less. vga_ac's operating points went the same way as front_ac's (113 s
   against 245 s at ss_cold, the same gains), and front_offset took a tenth
   less. The gain table's operating points went the other way, three times
   slower at tt, because dynamic gmin stepping failed after a B source's
   exponent overflowed. Only front_ac, vga_ac, front_offset and the lane deck
   take KLU, and the noise run keeps the sparse solver, because KLU gives
   wrong .noise results.

A coarser print step for the lane deck
   With a print step of 20 ps in place of 10 ps, which also caps ngspice's
   time step, the lane deck took a fifth less CPU time, and at tt and
   ss_cold the eye height read 0.3 % lower and the capture figures moved by
   1.2 ps at most. In the CI run of c2940e1, though, ff_cold's capture margin
   moved by 8.4 ps (433.5 against 441.9 ps) and the agreement at ss_hot went
   from 0.68 to 1.04 %, and the whole run still took 32 minutes 29 seconds.
   The deck keeps 10 ps.

Eight threads for the flow
   The flow ran on four threads among single-threaded transistor benches and
   got less than three cores. Eight threads gave the same routes and slacks,
   and 7 minutes 28 seconds on an idle machine, but among the transistor
   benches global placement took 3 minutes 14 seconds against 1 minute, and
   the whole flow 742 s against 686 s (CI runs of 0415378 and 00b7383). The
   flow stays on four threads.

The clean-clone CI run of df3db40 took 29 minutes 51 seconds, 1396 s for the lane's spec
check and 385 s for its faults. That is inside 30 minutes by 9 seconds only, and the runs of 309db38 and c2940e1 took 31 minutes 8 seconds and 32 minutes 29 seconds. The flow's rows come last in the specification's order, so signoff starts the flow about 11 minutes in, behind the transistor benches, and among them it takes 11 to 13 minutes. The faults then take 6 to 8.5 minutes, most of it the idac fault's model at two corners at a time and the slicer fault's 20 samples on two cores.

Service logic and the range margin
----------------------------------

A range margin of 6 dB
   The margin was first set to 6 dB of the typical plant's low range, code
   58. The specification's 60 mVppd settles at codes 50 to 56 of the low
   range at tt, ss_cold and ff_cold, so it then trained in the high range,
   and at tt the model's eye there fell to 16.3 % of S against the eye row's
   25 %, with 45.6 mV of ISI at code 76 against 20.7 mV in the low range
   (model bench at tt, commit a6f9471). pa1's bypass takes away part of its
   peaking. The margin is now 48 codes (4.5 dB at tt), the largest that
   keeps 60 mVppd in the low range at every locked corner on the coarse
   grid from code 128, and the eye at tt is 27.6 % again (commit 9a23c31).
   A line that still lands within the margin retrains in service instead of
   raising los.

A range margin of 6 dB with the wider VGA
   The VGA's 24 um pairs and wider first-cell legs (Range legs, output
   bleed and the step at ss_low_rc) raised the gain at code 0 by about 2.5
   dB, and the 60 mVppd codes moved to 74, 88, 68 and 74 at tt, ss_hot,
   ss_cold and ff_cold (model bench at each corner, commit 09612fc with the
   margin at 48 codes). 6 dB of the low range at tt is now code 61, and on
   the coarse grid from code 128 a flip point at code 64 or above keeps the
   low range, so the default went back to 6 dB at tt (61 codes). ss_cold's
   60 mVppd flips at code 68, the nearest of the locked corners to the
   margin.

The loss case after the gain rose
   With the wider VGA, 15 mVppd no longer lies below both ranges at tt: the
   retrain settled there in the high range, and loss_of_signal missed. The
   case now drops to half the least swing that the high range regulates,
   as below_range does. The data are then lost while ready still stands, so
   the error counter counts until the retrain, and the case clears the
   counters as the swing returns and checks that they stay clean after it.

Blanking of the period less one
   The blanking clamp acted only on a blanking at or above the update
   period, so the period less one passed it and left no cycle to count. At
   300 mVppd every decision then asked for more gain, the code ran to 0, the
   range rose on a strong line and training ended in agc_timeout. The
   blanking in use is now half the period at most, and periods below 4
   words are used as 4, so every decision counts at least one cycle.

Fine window of 125 cycles
   A decision counts 2 (P - B) - 3 cycles, because the start of the count,
   the period end and the majority are each registered. At the fine period
   of 80 words that was 125 cycles, short of PRBS7's repeat of 127, and the
   2 cycles missed moved with the phase, so a decision near the flip point
   could turn on them. The fine period's default is 81 words, which counts
   exactly 127 cycles.

Settling window of one update
   A settling window written as 0 or 1 fine updates closed after every
   update with a single decision, so the loop never saw both decisions and
   training at 60 mVppd ended in agc_timeout. A window below 2 updates is
   now used as 2.

range_change passing without RANGE_WAIT
   With RANGE_WAIT written as 0, range_change settled 2729 words after mute
   against 2923 with the wait, with the same code and no errors. The plant
   stepped the offset ahead of the DCOC by 1.45 times, the VGA's offset
   current alone, and 99 mV at the slicers left the first decisions at code
   128 right. Taking pa1's DC gain into the step as well (its bypass raises
   the DC gain about 1.3 times) gives a ratio of 1.9, and without the wait
   the detector then read high at code 128 and the search ran up to code 144
   before it turned. Neither the data nor the settled S show it, because
   the DCOC takes the step out in about 150 words at tt, long before the
   loop settles. The range case now fails when the code rises above the
   start code after the range change, which it does without the wait.

Bench cost without a run store
------------------------------

The model and lane benches no longer share runs. Until f86bfb5 every ngspice
run of theirs went through a store in ``build/runs`` kept by the content of
its deck, so the second of the two benches at a corner read the first's plant
runs back, and a planted fault's copy read back every run that the fault did
not reach. That saved about 450 CPU seconds a corner (CI time, above), but it
shared results between benches and faults, so the store has gone. Each bench
runs what it needs. ``Corner.run`` empties a run's folder before the run, so
no table of an earlier run can be read as a new one.

We timed both lane benches at tt side by side on the same loaded machine,
each in a clean build folder (extracted VGA). f86bfb5 took 312 CPU seconds
and 5 min 12 s, and ee34871 249 CPU seconds and 4 min 9 s. The table
gives each run's CPU seconds from ``cpu_seconds.txt``. Under load every run
takes 10 to 40 % longer than on a quiet machine, so only figures from one
such pair compare.

====================================  ========  ===========
Run                                   f86bfb5   ee34871
====================================  ========  ===========
rccal, the shaping calibration        17.5      16.9
gain tables, low range                26.5      14.1
gain tables, high range               8.0       3.8
responses at the reference code       7.7       7.1
S against swing (swing)               33.8      9.0
dcoc, noise and op                    5.8       6.7
detector                              29.5      31.7
slicer thresholds (trim32, trim40)    13.5      14.0
training at 60 mVppd (Icarus)         1.3       1.5
responses at the logic's code         4.8       0
model part                            148.4     104.8
lane deck                             152.7     139.2
====================================  ========  ===========

Cuts in the lane bench's model
   The lane trains at 60 mVppd alone, and the plant at 60 mVppd reads only
   the first row of the swing table, so the swing run now plays the 60
   mVppd pieces alone. The logic walks down from its start code (128) at
   that swing, so the lane's plant takes the gain tables of both ranges up
   to code 160, each in one run, and holds code 160's figures above it. The
   bench checks the training's trace and measures the whole tables and
   trains again if the logic went above code 160. When the logic keeps the
   reference code, as at tt, the prediction takes the responses that the
   plant measured there instead of running the same deck again, and the
   model bench's eye does the same with the noise run.

No direct Newton try
   Every operating point of the front end failed its direct Newton try and
   was found by gmin stepping. The gain, response, DCOC, noise and idac runs
   now skip the try (``option noopiter``). A gain run of 11 codes took 7.1
   against 8.7 CPU seconds, with the same gains to six digits, and the idac
   run 2.4 against 3.4 s. The NEG's dc sweep took 5.9 against 2.5 s that way
   and keeps the try.

What the cuts cost in figures
   Nothing. We hold the lane rows to these tolerances for a change that only
   makes the bench cheaper: errors, bits, the code, trims and range exactly,
   swing_mvppd 0.5 %, eye_agreement_pct 0.1 point, the capture margins 1 ps,
   the data change times 0.01 ns and the energy 0.5 %. At tt the cut plant
   gave code 58, trims 34 and 33 and the low range, as the model bench's
   whole plant did (ee34871), so the lane deck was the same deck before
   and after the cuts, and every lane figure came out the same. Only the
   agreement moved, from 0.0023089 to 0.0023115 %, because the responses now
   come from runs without the direct Newton try.

What was not cut
   The high range's gain table costs 3.8 s. At tt code 58 gives 6.0 dB less
   gain than code 0, so a range rule that takes the high range when the low
   range would settle within 6 dB of code 0 may well take it at 60 mVppd,
   and the table stays. The
   detector, slicer-threshold and calibration runs give figures that the
   training reads, and a shorter detector level moves the flip (Flip point
   read to a step). The lane deck keeps its 180 bits and its 10 ps step (A
   coarser print step for the lane deck). Running the lane's model runs side
   by side would shorten its wall time only.

Detector drive out of step with the lane
   The detector run superposed the lane's streams with the victim's first
   bit at time 0 instead of 20 ns, so its aggressors played bits 40 places
   away from those that the lane pairs with each victim bit. The aggressors'
   phase, PRBS orders, start states and swings and the victim's pattern are
   now defined once (``LANE`` in ``sabagc/stimulus.py``), and the detector's
   drive is the lane's stimulus from the victim's first bit. The model bench
   at tt (ee34871, extracted VGA) then read the flip at 304.6 against
   307.1 mVppd, the attack at 84.5 against 101.0 ns, the droop at 2.97
   against 2.78 mVppd/ns and the small-signal time constant at 93.5 against
   83.4 ns. The logic keeps code 58 instead of 56 at 60 mVppd, the lane's S
   reads 300.3 against 310.8 mVppd and its eye 159.7 against 165.5 mV, the
   eye row 27.47 against 27.63 % and regulation_low 238.9 against 243.1
   mVppd. The kept typical plant stays within its tolerances, but it still
   holds the old detector figures until ``make plant`` is run.

A pwl of time ran away after its last point
   With the swing run cut to the 60 mVppd pieces, the logic settled at code
   96, where the lane deck read S = 136 mVppd. ngspice carries a B source's
   pwl of time past its last point along the last segment, and the victim's
   last point was the end of an edge about 2 ns before the run's end, so the
   drive climbed on and the slicer input reached 0.52 V in the read window.
   In the whole run only the last piece, at 800 mVppd, can meet this. The
   model bench's compression figures at tt came out the same with the fix,
   and we did not check the other corners of earlier runs.
   ``stimulus.pwl_of_time`` now repeats the last value 1 ms later.

CPU seconds as figures
   The model bench prints ``model_cpu_s`` and the lane bench
   ``lane_bench_cpu_s``: user and system CPU of the Python itself and of
   every ngspice and Icarus child, read as the bench exits. Before, the model
   bench counted its children's user time alone. Any other command bench on
   ``bench.Corner`` prints ``bench_cpu_s``, headroom among them (17.9 s at
   tt, cc5469f). signoff's ``values.csv``, ``table.md`` and run logs
   record no run time, ngspice's ``rusage`` prints lines that are not
   figures, and its control language cannot put its own CPU time in a
   vector. The decks slicer_offset, front_offset, startup and pa_mute
   therefore end their control section with ``shell python3
   $ROOT/sabagc/deck_cpu.py``, which prints ``deck_cpu_s`` for the ngspice
   process above it (startup 2.64 s and pa_mute 0.61 s at tt, cc5469f).

Range legs, output bleed and the step at ss_low_rc
--------------------------------------------------

The high range now works as follows. Each range leg has its tail's drain and
source, and its gate sits on a switched copy of vcp or vcn (vcpl1, vcnl1,
vcpl2, vcnl2). A pass switch on range_hi joins the copy to vcp or vcn, and a
pull-down on a local inverter's output holds it at vss in the low range. The
first cell's legs are as wide as its tails and the second cell's 0.6 of
theirs. The second cell's leg current reaches its outputs through a pfet
bleed, whose diode takes a replica of the second cell's legs, so the VGA's
output common mode stays where the low range puts it. All four pairs are 24
um wide. Unless an entry says otherwise, the figures below come from this
branch with the VGA extracted from its layout: front_ac, and operating points
of the headroom bench with its lane_code edited to the code named (not
committed).

Leg shares with one source switch
   Each cell's two legs shared one source switch, so the switch's drop
   degenerated both legs by the same voltage, and the B leg, at its lower
   overdrive, lost more of its current (B 0.47 against A 0.55). The gates are
   switched now and the legs' sources sit on vss, which gives both legs of a
   cell exactly the tails' gate voltage and drain. Leg current over tail
   current in the high range at tt:

   ==== ================= ================= =========== ===========
   Code Cell 1, A and B    Cell 2, A and B    A1 (uA)     B1 (uA)
   ==== ================= ================= =========== ===========
   0    1.000, 1.000      0.600, 0.600      840         15.4
   128  1.000, 1.000      0.600, 0.600      635         319
   255  1.000, 1.000      0.600, 0.600      477         400
   ==== ================= ================= =========== ===========

   The high range's dB-linear span on front_ac is 43.9, 40.2, 44.4 and 45.6
   dB at tt, ss_hot, ss_cold and ff_cold.

Common mode in the high range
   The legs' extra current used to flow through the loads, and the VGA's
   outputs fell by 0.11 to 0.12 V, which left pa1's tail 29 mV under Vdsat at
   ss_low_rc. A bleed on the second cell's outputs now carries that current
   from vdd. The shift of the output common mode (high range less low range,
   mV) is:

   ======== ====== ========== ========
   Corner   Code 0 Lane code  Code 255
   ======== ====== ========== ========
   tt       +5.1   +5.8 (56)  +2.2
   ss_hot   +17.8  +19.4 (70) +20.5
   ss_cold  -10.2  -10.4 (54) -13.0
   ff_cold  -2.0   -1.5 (50)  -7.7
   ======== ====== ========== ========

   The spread comes from the bleed mirror's gain, 5.6 to 6.7 over the
   corners for a width ratio of 8, because the diode drops about 0.9 V and
   the outputs 0.3 V. The bleed pfets keep 84 mV over Vdsat at ss_hot.

First cell left without a bleed
   A bleed on the first cell's outputs has only the loads' drop to work in,
   0.17 V at ss_cold. A W=100, L=0.25 bleed there kept 14 to 39 mV over
   Vdsat, cut the high range's gain at code 0 by 1.4 dB through its output
   conductance and took the high range's bandwidth from 1.37 to 1.32 GHz
   (front-end deck at tt and ss_cold, schematic, not kept). The first cell's
   outputs fall by 0.17 to 0.24 V in the high range (the same deck). That only
   lowers the second cell's tail node, and the second cell's tails keep 129
   mV over Vdsat or more (headroom bench, ss_hot).

The VGA keeps its nine ports
   The model bench's NEG and idac runs place the VGA on its own, with its
   nine ports in order, so a new port (vbn, or a complement of range_hi)
   would break them. The replica therefore takes its current from the legs'
   own gates, and each cell's switch set has its own inverter, fed by a drop
   from the vdd rail to its n-tap.

Range step short at ss_low_rc, continued
   The crossing needs the high range's code 0 at 11.58 + 6.7 = 18.28 dB on
   front_ac (11.58 dB is the low range's code 0 there before this work). The
   attempts below were run on a front-end deck of operating points and 100
   MHz gains with the line AC-coupled at the termination's common mode and
   the shaping code that the calibration keeps (schematic, not kept).
   Attempts 2 to 5 were run on top of the equal shares and the bleed, attempt
   1 on the earlier legs, and the ones taken on front_ac as well.

   ======= ============================================ ================ ============================
   Attempt Change                                       ss_low_rc, high  Outcome
                                                        range, code 0
   ======= ============================================ ================ ============================
   1       code-0 tail from the bias: M4 (LVT, 4/1) on  17.28 dB         not taken, the gain law
           a source node held by a replica of M4 that                    breaks (below)
           sinks a copy of the vneg diode's current
   2       second cell's legs 1.0 and 1.6 of the tails, 15.98, 16.15 dB  short
           the bleed scaled with them
   3       pa1's bypass switches two and four times as  15.96, 16.20 dB  short, and twice as wide
           wide                                                          costs 4 to 5 % of the high
                                                                         range's bandwidth
   4       pairs of both cells 24 um instead of 16      19.10 dB         taken
   5       with 4, the first cell's legs 1.0            19.83 dB         taken (19.82 dB on front_ac)
   ======= ============================================ ================ ============================

   With equal shares and the bleed alone the high range gave 15.62 dB there.
   Attempt 1 ties the A tail's overdrive at code 0 to the bias, but vx, which
   the NEG moves, does not follow it, so the A tail's fall over the codes
   changed with the corner. At code 255 the A tail ended below the B tail at
   tt and ss_cold (the gain passes a null near codes 144 to 176 and rises
   again) and far above it at ff_cold and ss_low_rc (-4.9 and -12.6 dB at
   code 255 in the low range, spans of 22.2 and 25.9 dB). A tail current that
   follows the bias would need the NEG's own currents and vx's swing to follow
   it as well. Attempts 2 and 3 show how little more current does: the 16 um
   pairs ran at 26 uA/um, so deep in velocity saturation that their gm rose
   about as the 0.3 power of their current. Wider pairs at the same current
   raise gm instead, and lift the first cell's tail node by about 35 mV, which
   made room for attempt 5.

   Attempt 4 alone met the 6.7 dB, but the model at ss_low_rc showed why
   more was worth having. Its gain tables put the 60 mVppd code of the high
   range 2.76 dB inside the window with the first cell's legs at 0.6, and 3.39
   dB inside with them at 1.0 (model bench's gain tables at ss_low_rc, the
   high range's code placed where its gain equals the low range's at the
   logic's code). The logic of that commit, which had no range margin yet,
   did not take the high range there at all: the low range now reaches 60
   mVppd at code 14, in the knee above the window, so the model bench's
   window_margin_db at ss_low_rc read -1.69 dB. The range margin (Service
   logic and the range margin) puts that swing in the high range.

   Front-end figures with attempts 4 and 5 (front_ac, extracted VGA):

   ========= ============== ============== ============== ============== ============
   Corner    Code 0, low    Code 0, low    Span, low      Span, low and  Bandwidth,
             and high (dB)  and high       and high (dB)  high before    low and high
                            before (dB)                   (dB)           (GHz)
   ========= ============== ============== ============== ============== ============
   tt        20.46, 25.52   17.92, 21.99   44.1, 43.9     44.4, 44.1     1.48, 1.29
   ss_hot    20.60, 26.12   17.97, 22.41   39.6, 40.2     40.4, 40.7     1.42, 1.27
   ss_cold   20.93, 26.64   18.24, 22.81   43.6, 44.4     44.6, 44.5     1.48, 1.30
   ff_cold   21.53, 26.24   18.46, 22.07   43.3, 45.6     44.8, 46.5     1.45, 1.26
   ss_low_rc 14.30, 19.82   11.58, 15.92   37.4, 37.1     37.8, 37.6     1.35, 1.19
   ff_hot    16.25, 21.57                  40.6, 41.5                    1.48, 1.31
   ========= ============== ============== ============== ============== ============

   The "before" columns of the locked corners are the CI run of c958b58, and
   those of ss_low_rc a front_ac run of f86bfb5. front_ac drives the line at
   1.2 V DC in all of these runs. The high range's code 0 at ss_low_rc is now
   8.25 dB over the low range's before the change. The model bench at tt
   gives a window margin of 5.86 dB (4.0 before), the codes 74 and 162 for 60
   and 800 mVppd, and an eye of 28.4 % of S.

Bandwidth lost to the bleed and the wider pairs
   The least bandwidth over the codes fell from 1.52 to 1.66 GHz to 1.42 to
   1.48 GHz at the locked corners, and in the high range from 1.28 to 1.42 GHz
   to 1.26 to 1.30 GHz (front_ac). The bleed pfets add their drain and
   overlap capacitance to outp and outn in both ranges, and the extracted
   wiring on each output rose from 11.6 to 29.2 fF, most of it between the
   bleed's drain strips and its vdd strips. The wider pairs add 3.3 fF of
   wiring to mp and mn (20.0 fF a side). The high range at ss_low_rc reads
   1.19 GHz, a crossing and no row. A bleed of W=80 instead of 60 cost about
   1 % more at tt on the front-end deck, and 60 keeps 84 mV over Vdsat at
   ss_hot, so 60 was kept.

Headroom at every code
   The least Vds - Vdsat over every tail and mirror output of the lane, both
   ranges, at codes 0, the lane's code and 255 (headroom bench, lane_code
   edited) is 100.5 mV at tt (the idac's tail), 53.2 mV at ss_hot (the VGA's
   M4 at code 0, low range), 57.0 mV at ss_cold (pkdet's xmt) and 113.4 mV at
   ff_cold (the idac's tail). M4 runs at full gate drive at code 0, which
   leaves it 53 mV at ss_hot as before this work. The first cell's tail and
   legs keep 69 mV at ss_hot in the high range, and pa1's tail keeps 99.7 mV
   or more there.

   At the crossings (same bench, codes 0, 58 and 255) the VGA's least is
   62.4 mV at ff_hot and 54.0 mV at ss_low_rc, both M4 at code 0. Other
   blocks miss there. At ff_hot vcmref's xmmirror keeps 41.1 mV at every
   code. At ss_low_rc pa1's tail is 1.8 mV under Vdsat (code 255, low range,
   shaping code 3), pa2's tail 1.2 mV over (code 0, high range), pkdet's xnt
   15.8 mV and the slicers' xmb0 28.7 mV. The bias's current is 1.59 times
   its tt value at ss_low_rc, and every tail that it sets loses margin with
   it. With the bleed the high range no longer lowers pa1's tail there (25
   mV under at code 255 before), but pa2's tail now sees pa1 at its full
   current in the high range.

Flip spread on another draw of samples
   The new devices change the fixed-seed draws of every other block again.
   With the first cell's legs at 0.6 swing_spread read 0.0121, and with them
   at 1.0 it reads 0.0166 against its 0.0167 (front_offset, 20 samples, tt).
   The spread is pkdet's and pdcomp's mismatch, which no VGA device enters,
   so the figure moves with the draw. The same runs give an in-use offset of
   1.03 mV and 100 uA of DCOC range left (high range, code 0).

Drawn VGA with the new devices
   The tail row now holds, from each edge in, the vdd drop, the range
   inverter's pfet over its own n-tap, the switch island, the replica's place
   (used on the second cell's side), the legs and the tails. The switch island
   runs vcp | vcpl | vss | range_lo | vss | vcnl | vcn, with the pass switches
   at its ends, and its nets leave on tracks inside the diffusion. vcp and vcn
   reach it on bridges over the legs, above and below the row. The second
   cell's half is the mirror image of the first up to its legs, which are
   narrower, and the block's edge moves in by the difference. The bleed sits
   right of the second cell's loads, its outputs' units running PNNPPNNPPNNP
   between dummies under one n-tap, with the diode beside them. The block is
   86.99 x 25.25 um (2196 um2, 1695 before) with 331 fF of extracted wiring
   (227 before), LVS matches 44 devices and 9 ports, and signoff/vga.toml
   ends in SIGNOFF PASS with vga_dblinear 39.6 to 44.1 dB over the four
   corners.

Headroom over the codes
-----------------------

The headroom bench now steps the lane through every code from 0 to 255 in
both range states and at shaping codes 0 and 3, 1024 points in all, and
prints the least Vds - Vdsat with its device, code, range and shaping code,
and the least at codes 0 and 255 on their own (``headroom_code0_mv``,
``headroom_code255_mv``). ``headroom.txt`` in the corner's folder lists
every device with its least and its nets, because the drawn VGA's devices
carry only the extraction's numbers (x32 with nets sa1, vcp and ls1 is a
finger of the first cell's leg, for example).

A .dc sweep solved afresh at every point
   One .op of the whole lane takes 2.5 s at tt (1930 Newton iterations of
   dynamic gmin stepping), and 1024 of them would have taken 43 minutes a
   corner. A .dc sweep of the code was no cheaper, because in the kit's
   compatibility mode (``ngbehavior=hsa``) ngspice solves each point of a
   .dc sweep from scratch. Changing ngbehavior inside the control section
   does not help either. The bench now steps the code in one transient
   instead. Each code is held for 2 us and the devices are read at the end
   of the hold, with 1 ns edges through the usual 1 kohm. The states follow
   each other in a serpentine (codes up, down, up, down), so the code never
   jumps, and the first code after a change of range or shaping is held for
   100 us. A step of one code costs about 20 time points, so the whole sweep
   takes 230 to 330 CPU seconds a corner (headroom, 2c6c898, on a shared
   machine). A plain .op at codes 0 and 255 in every state is run after the
   sweep, and the bench fails if any judged margin differs from the sweep's
   by more than 1 mV. The largest difference was 0.27 to 0.64 mV over the
   seven corners. It comes from the devices that settle slowly, the idac's
   units at the end of a ramp and the DCOC and the VGA after a change of
   range or shaping.

The end codes straight after a range change
   With the output bleed in the VGA, the check at ss_hot failed by 2.76 mV:
   pa1's tail read 187.9 mV in the sweep at code 0, the first point after
   the range rose, against 185.1 mV at its .op, and the bleed's fingers were
   off by 2.4 mV the same way. A hold three times as long moved the reading
   by 0.06 mV only, and the next code, one step later, agreed with the .op
   within 0.1 mV. Sweeping the range changes to code 255 moved the miss
   there (1.86 mV at the bleed). Each state now starts on the neighbour of
   its end code, held for the long hold, and steps to the end code before
   sweeping on, so every end is read after a code step like every other
   code. The check then agreed within 0.31 mV at ss_hot (headroom, ss_hot).
   The first reading of the neighbour is replaced by its second.

Divider running on leakage at 105 C
   With the clocks held low and reset released, the divider's dynamic nodes
   leak at ss_hot, and the second toggle flips on its own every few
   microseconds. Every flip fires pdcomp and the RC calibration's
   comparator, and the sweep took 1.9 s a code instead of 0.2 s. The sweep
   now runs with reset asserted, which holds the divider and demux static.
   In a lane without mismatch the DCOC's reset switches only short nodes
   that already sit at the same voltage. The .op checks run with reset
   released, and at the sweep's first point, where nothing has been swept
   yet, they agree with it to 0.04 mV or better at every corner.

Margins found over the codes
   The table gives the least margin of each corner (headroom bench, this
   branch, VGA extracted and every other block a schematic). "Any" means
   that the device's margin moves by under 0.05 mV over the codes, so the
   code printed beside it carries no meaning.

   ==========  ======  ====================  =====  ========  =======  ============================  ====================
   Corner      Least   Device                Code   range_hi  Shaping  Least at code 0               Least at code 255
   ==========  ======  ====================  =====  ========  =======  ============================  ====================
   tt          100.5   idac xtail            any    1         3        100.5                         100.5
   ss_hot      52.1    pa1 xmt               168    1         0        52.2, first cell's leg        54.5, pa1 xmt
   ss_cold     57.0    pkdet xmt             any    1         3        57.0                          57.0
   ff_cold     113.3   idac xtail            any    1         3        113.4                         113.3
   ff_hot      41.1    vcmref xmmirror       any    0         3        41.1                          41.1
   ss_low_rc   -27.1   pa1 xmt               255    1         0        6.2, pa2 xmt                  -27.1, pa1 xmt
   ff_high_rc  119.8   idac xtail            any    1         3        119.8                         119.8
   ==========  ======  ====================  =====  ========  =======  ============================  ====================

   Margins are in mV. The locked corners all keep 50 mV, but ss_hot keeps
   only 2 to 5 mV more in four places: pa1's tail (52.1 mV at code 168 and
   54.5 at code 255, high range), the first cell's legs (52.2 mV) and tail
   (54.6 mV) at code 0 in the high range, and the level shifter's M4
   (53.2 mV at code 0, low range, shaping code 3). At ff_hot vcmref's
   xmmirror keeps 41.1 mV at every code. At ss_low_rc six devices are under
   50 mV: pa1's tail (-27.1 mV at code 255 and 20.5 at code 0, high range),
   pa2's tail (6.2 mV at code 0, low range), pkdet's xnt (15.8 mV), both
   slicers' xmb0 (28.7 mV) and pkdet's xmt (37.6 mV at code 255). pa1's tail
   is worst over the upper codes in the high range, where the VGA's outputs
   sit lowest, and at ss_low_rc the bias current rises as the poly falls, so
   every tail mirrored from vbn loses headroom there. None of these is
   mended yet. The repairs belong to the VGA's common mode in the high
   range, pa1 and pa2, vcmref and the bias, and the row will judge them at
   every code.

front_ac's pads at 1.2 V
   front_ac drove its pads at 1.2 V DC through 50 ohm, while in the lane
   the line is AC-coupled and vcmref sets the pads' level, which is 1.144 V
   at ss_hot and 1.141 V at ss_cold. The first cell's tail then read 93.5 mV
   over Vdsat at code 0 in the high range at ss_hot in front_ac, against
   54.6 mV in the headroom bench. front_ac now takes the lane bench's line:
   50 ohm a side at 0.9 V through 10 nF. With a probe of the extracted tail
   finger added to a scratch copy of the deck, front_ac reads 98.3 and 54.6
   mV at code 0 in the low and high range at ss_hot, the headroom bench's
   figures to 0.01 mV. The deck itself cannot name that finger, so it
   prints the pads' level (``pad_cm_v``) and the tail's drain
   (``tail1_drain_mv``, ``tail1_drain_hi_mv``) instead. The gains are read
   from the pads, so the coupling's high pass (about 160 kHz with the
   termination) divides out of them. The DCOC's corner moved by 0.04 kHz at
   most, so it is still the DCOC loop's. The calibration transient starts
   from its own operating point, where the capacitors are open and the pads
   already sit at vcmref's level, and they do not move through it
   (``pad_drift_mv`` reads 0 at every corner).

   ============================  =================  =================  =================  =================
   Figure (front_ac)             tt                 ss_hot             ss_cold            ff_cold
   ============================  =================  =================  =================  =================
   Pads' level (V)               1.2, 1.202         1.2, 1.1443        1.2, 1.1408        1.2, 1.2611
   dblinear_span_db              44.446, 44.447     40.353, 40.349     44.598, 44.585     44.842, 44.848
   bw_min_ghz                    1.6149, 1.615      1.5969, 1.5967     1.6607, 1.6605     1.5192, 1.5193
   dblinear_span_hi_db           44.148, 44.148     40.721, 40.713     44.455, 44.451     46.544, 46.557
   bw_min_hi_ghz                 1.3656, 1.3656     1.3813, 1.381      1.4226, 1.4224     1.2804, 1.2804
   Gain at code 0, low (dB)      17.921, 17.922     17.973, 17.924     18.238, 18.203     18.457, 18.467
   Gain at code 255, low (dB)    -26.195, -26.194   -23.401, -23.445   -32.165, -32.189   -26.097, -26.093
   Gain at code 0, high (dB)     21.992, 21.993     22.41, 22.371      22.81, 22.787      22.072, 22.073
   Gain at code 255, high (dB)   -23.401, -23.401   -20.436, -20.468   -28.529, -28.536   -23.637, -23.645
   dcoc_corner_khz               131.53, 131.53     117.53, 117.52     97.276, 97.268     170.83, 170.85
   dcoc_corner_hi_khz            129.28, 129.28     113.62, 113.58     96.31, 96.293      165.38, 165.42
   ============================  =================  =================  =================  =================

   Each cell gives the figure before and after the change (front_ac at each
   corner, VGA extracted, before on f86bfb5 and after on 0739176). The
   span and bandwidth move by 0.02 dB and 0.001 GHz at most, and the gains
   by 0.05 dB at most, the largest at ss_hot, where the pads sit 56 mV
   lower than before.

The range margin at the crossings
---------------------------------

The high range's eye at ff_hot and ss_low_rc
   With the margin at 6 dB of the typical low range (61 codes), 60 mVppd
   takes the high range at ff_hot (code 86) and ss_low_rc (code 54), and
   the model's eye there is 17.9 and 16.4 % of S, with 46 and 56 mV of ISI
   against 25 to 31 mV at the locked corners in the low range (make
   crossings on 0fc6aa2). Before the margin, ff_hot trained in the low range
   at code 44 with 27.0 % but only 0.43 dB of window margin (make crossings
   on f86bfb5), and now it has 7.6 dB. The cause is pa1's bypass, which
   raises its low-frequency gain and leaves its high-frequency gain, so the
   high range peaks less. The lane still carried PRBS7 with no errors at
   every crossing. A high range that keeps the low range's shaping is not
   built, and the misses are listed in ``signoff/pending``.

800 mVppd at ff_high_rc
   The wider Gilbert pairs raised the gain at every code, and with high
   passives 800 mVppd now settles at code 236, 0.9 dB past the end of the
   dB-linear window (code 232). Before, at code 232, the window margin was
   1.76 dB (make crossings on 0fc6aa2 and f86bfb5). The lane carried PRBS7 there with no
   errors and S at 304 mVppd. More attenuation at code 255 is not built.
